# ----------------------------------------------------------------------------
# test_imports.py
# Imports run down the package table, never in a circle
# ----------------------------------------------------------------------------

import ast
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "imports"

# Rank of each subpackage in the table of the package layout. A module may
# import its own subpackage or one of lower rank. The top-level modules sit
# above every subpackage.
RANKS = {
    "pdk":        0,
    "primitives": 1,
    "blocks":     2,
    "sim":        3,
    "study":      4,
    "checks":     5,
}
TOP = len(RANKS)

# ----------------------------------------------------------------------------
# Import graph
# ----------------------------------------------------------------------------


def modules(root, package="coomcap"):
    """{dotted name: path} of every module of the package under root."""
    found = {}
    for path in sorted((root / package).rglob("*.py")):
        parts = list(path.relative_to(root).with_suffix("").parts)
        if parts[-1] == "__init__":
            parts = parts[:-1]
        found[".".join(parts)] = path
    return found


def rank(name):
    parts = name.split(".")
    if len(parts) < 3 and not (len(parts) == 2 and parts[1] in RANKS):
        return TOP
    if parts[1] not in RANKS:
        raise ValueError(f"{name} lies in no subpackage of the table")
    return RANKS[parts[1]]


def _resolve(name, path, node, known):
    """The package's modules that one import statement reaches."""
    if isinstance(node, ast.Import):
        return [alias.name for alias in node.names if alias.name.split(".")[0] == name.split(".")[0]]
    if node.level:
        package = name.split(".") if path.name == "__init__.py" else name.split(".")[:-1]
        if node.level - 1 > len(package) - 1:
            raise ValueError(f"{path}:{node.lineno}: relative import above the package")
        base = package[:len(package) - (node.level - 1)]
        target = ".".join(base + ([node.module] if node.module else []))
    else:
        target = node.module or ""
    if target.split(".")[0] != name.split(".")[0]:
        return []
    reached = []
    for alias in node.names:
        child = f"{target}.{alias.name}"
        reached.append(child if child in known else target)
    for module in reached:
        if module not in known:
            raise ValueError(f"{path}:{node.lineno}: {module} is no module of the package")
    return reached


def graph(root, package="coomcap"):
    """{module: set of modules that it imports}, imports inside functions included."""
    known = modules(root, package)
    edges = {}
    for name, path in known.items():
        try:
            tree = ast.parse(path.read_text(), str(path))
        except SyntaxError as error:
            raise ValueError(f"{path} cannot be read: {error}") from None
        edges[name] = set()
        for node in ast.walk(tree):
            if isinstance(node, (ast.Import, ast.ImportFrom)):
                edges[name].update(_resolve(name, path, node, known))
        edges[name].discard(name)
    return edges


def upward(edges):
    """Every import from a module into a subpackage above it in the table."""
    return sorted((source, target) for source, targets in edges.items() for target in targets
                  if rank(target) > rank(source))


def circle(edges):
    """One circle of imports as a list of modules, or None."""
    state = {}

    def visit(module, trail):
        state[module] = "open"
        for target in sorted(edges.get(module, ())):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target, trail + [target])
                if found:
                    return found
        state[module] = "done"
        return None

    for module in sorted(edges):
        if module not in state:
            found = visit(module, [module])
            if found:
                return found
    return None


def check(root, package="coomcap"):
    """Raise ValueError on an upward import or a circle."""
    edges = graph(root, package)
    for name in edges:
        rank(name)
    up = upward(edges)
    if up:
        raise ValueError("imports run up the table: " + ", ".join(f"{a} -> {b}" for a, b in up))
    found = circle(edges)
    if found:
        raise ValueError("imports in a circle: " + " -> ".join(found))
    return edges


# ----------------------------------------------------------------------------
# The package
# ----------------------------------------------------------------------------


def test_package_imports_run_down_the_table():
    edges = check(ROOT)
    assert len(edges) >= 40
    assert "coomcap.pdk.schematic" in edges["coomcap.primitives.moscap"]
    assert "coomcap.blocks.bands" in edges["coomcap.blocks.comparator"]
    assert "coomcap.blocks.amplifier" not in edges["coomcap.blocks.comparator"]


def test_every_subpackage_is_in_the_table():
    folders = {path.parent.name for path in (ROOT / "coomcap").glob("*/__init__.py")}
    assert folders == set(RANKS)


def test_every_module_imports_alone():
    # Each module is imported into a fresh set of package modules, so that
    # an import that works only after another module was loaded fails here.
    names = sorted(modules(ROOT))
    script = (
        "import importlib, sys\n"
        "failed = []\n"
        f"for name in {names!r}:\n"
        "    for loaded in [key for key in sys.modules if key.split('.')[0] == 'coomcap']:\n"
        "        del sys.modules[loaded]\n"
        "    try:\n"
        "        importlib.import_module(name)\n"
        "    except Exception as error:\n"
        "        failed.append(f'{name}: {type(error).__name__}: {error}')\n"
        "print('\\n'.join(failed))\n"
        "sys.exit(1 if failed else 0)\n"
    )
    done = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr


# ----------------------------------------------------------------------------
# Cases of the check
# ----------------------------------------------------------------------------


def test_clean_case_passes():
    edges = check(CASES / "clean")
    assert edges["coomcap.blocks.block"] == {"coomcap.pdk.tech", "coomcap.primitives.cell"}


@pytest.mark.parametrize("case, message", [
    ("upward",   "coomcap.primitives.cell -> coomcap.blocks.block"),
    ("circle",   "imports in a circle: coomcap.primitives.cell -> coomcap.primitives.ring -> coomcap.primitives.cell"),
    ("late",     "coomcap.pdk.tech -> coomcap.study.fit"),
    ("missing",  "coomcap.pdk.nothing is no module of the package"),
    ("garbled",  "cannot be read"),
    ("stray",    "coomcap.extra.thing lies in no subpackage of the table"),
])
def test_faulty_case_fails(case, message):
    with pytest.raises(ValueError, match=message.replace(".", r"\.")):
        check(CASES / case)


def test_circle_found_in_either_order():
    assert circle({"a": {"b"}, "b": {"a"}}) == ["a", "b", "a"]
    assert circle({"b": {"a"}, "a": {"b"}}) == ["a", "b", "a"]
    assert circle({"a": {"b"}, "b": set()}) is None
