# ----------------------------------------------------------------------------
# spice.py
# Subcircuit reader for schematic netlists
# ----------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
            "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$", re.IGNORECASE)


@dataclass
class Instance:
    name:   str
    nets:   list
    model:  str
    params: dict = field(default_factory=dict)


@dataclass
class Subckt:
    name:      str
    ports:     list
    instances: list = field(default_factory=list)

    def instance(self, name):
        for one in self.instances:
            if one.name == name:
                return one
        raise KeyError(f"{self.name} has no instance {name}")


def value(text):
    """A SPICE number with an optional scale suffix, as a float."""
    match = NUMBER.match(text.strip())
    if not match:
        raise ValueError(f"not a number: '{text}'")
    number, suffix = match.groups()
    return float(number) * SUFFIXES.get((suffix or "").lower(), 1.0)


def _lines(text):
    """Logical lines: comments dropped and '+' continuations joined."""
    joined = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise ValueError("a continuation line opens the netlist")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def read(path):
    """Every subcircuit in a SPICE file, by name."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no schematic at {path}")
    found, current = {}, None
    for line in _lines(path.read_text()):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None or len(words) < 2:
                raise ValueError(f"{path}: bad .subckt line '{line}'")
            ports = [word for word in words[2:] if "=" not in word]
            current = Subckt(words[1], ports)
        elif head == ".ends":
            if current is None:
                raise ValueError(f"{path}: .ends without .subckt")
            found[current.name] = current
            current = None
        elif head.startswith("x"):
            if current is None:
                raise ValueError(f"{path}: instance outside a subcircuit: '{line}'")
            plain = [word for word in words[1:] if "=" not in word]
            if len(plain) < 2:
                raise ValueError(f"{path}: instance with no model: '{line}'")
            params = {}
            for word in words[1:]:
                if "=" in word:
                    key, _, text = word.partition("=")
                    params[key.lower()] = value(text)
            current.instances.append(Instance(words[0], plain[:-1], plain[-1], params))
        elif head.startswith("."):
            continue
        else:
            raise ValueError(f"{path}: cannot read '{line}'")
    if current is not None:
        raise ValueError(f"{path}: .subckt {current.name} has no .ends")
    if not found:
        raise ValueError(f"{path}: no subcircuit found")
    return found
