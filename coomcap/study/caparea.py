# ----------------------------------------------------------------------------
# caparea.py
# Area of the MOS capacitor builds against their MiM twin
# ----------------------------------------------------------------------------

import shutil
from dataclasses import dataclass
from pathlib import Path

from ..sim import cv
from ..sim import ngspice as ngspice_run

PLAIN   = "cap_array"
MIM     = "mimcap_array"
STACKED = "moscap_stack_nvt"
CELLS   = (PLAIN, MIM, STACKED)

NVT_MODEL = "sky130_fd_pr__nfet_03v3_nvt"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# cell: device models that its extracted netlist must hold
DEVICES = {
    PLAIN:   (NVT_MODEL,),
    MIM:     (MIM_MODEL,),
    STACKED: (NVT_MODEL, MIM_MODEL),
}

# cell: tag of its nodes and sources in the deck
TAGS = {PLAIN: "pl", MIM: "mi", STACKED: "st"}

PORTS       = ("T1", "X", "A", "B", "F", "VSS")
GROUPS      = ("a", "b", "f")
GATE_V      = 1.30
SD_V        = 0.60
FREQUENCY   = 1e6
LIMIT_PCT   = 2.0
GDS         = "build/gds/{cell}.gds"
DECK        = "caparea.sp"
LOG         = "caparea.log"
ROW         = "capgroups"
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_CAP")

# A run loads the kit and solves its one AC point in about 5 s, so the limit
# below is many times what a sound run needs.
LOAD_SECONDS     = 300
INSTANCE_SECONDS = 20
TIMEOUT          = LOAD_SECONDS + INSTANCE_SECONDS * len(GROUPS) * len(CELLS)



@dataclass
class Groups:
    """C1a, C1b and C2 of one array, in fF."""

    c1a: float
    c1b: float
    c2:  float

    @property
    def total(self):
        return self.c1a + self.c1b + self.c2


# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------


def _statements(text):
    joined = []
    for line in text.splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise ValueError("a continuation line opens the netlist")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def read_cells(path):
    """Ports and the words of its device lines, for each subcircuit by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no extracted netlist at {path}")
    cells, name = {}, None
    for statement in _statements(path.read_text(errors="replace")):
        words = statement.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None or len(words) < 2:
                raise ValueError(f"{path}: bad .subckt line '{statement}'")
            name = words[1].lower()
            cells[name] = ([word.upper() for word in words[2:] if "=" not in word], set())
        elif head == ".ends":
            name = None
        elif name is not None and not head.startswith("."):
            cells[name][1].update(word.lower() for word in words[1:] if "=" not in word)
    return cells


def check_cells(path):
    """Every array is in the netlist, with the ports and devices of its build."""
    cells = read_cells(path)
    for cell in CELLS:
        if cell not in cells:
            raise ValueError(f"{path} holds no subcircuit {cell}")
        ports, words = cells[cell]
        if tuple(ports) != PORTS:
            raise ValueError(f"{path}: {cell} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
        for model in DEVICES[cell]:
            if model not in words:
                raise ValueError(f"{path}: {cell} holds no {model} device")


# ----------------------------------------------------------------------------
# Deck and run
# ----------------------------------------------------------------------------


def _instances(cell):
    tag = TAGS[cell]
    lines = [
        "* " + "-" * 76,
        f"* {cell}",
        "* " + "-" * 76,
        "",
    ]
    for group in GROUPS:
        name = f"{tag}_{group}"
        sd = {port: "sd" for port in ("A", "B", "F")}
        sd[group.upper()] = f"s_{name}"
        lines += [
            f"x{name:<8} t_{name:<7} x_{name:<7} {sd['A']:<9} {sd['B']:<9} {sd['F']:<9} 0  {cell}",
            f"vs{name:<7} s_{name:<7} sd        dc 0 ac 1",
            f"vt{name:<7} t_{name:<7} gate      dc 0",
            f"vx{name:<7} x_{name:<7} gate      dc 0",
            "",
        ]
    return lines


def deck(header, netlist):
    """The AC deck of the three arrays, with the run's header and cells."""
    rule = "* " + "-" * 76
    lines = [
        "Capacitance of the MOS and MiM capacitor arrays",
        rule,
        f"* {DECK}",
        "* C1a, C1b and C2 of the three capacitor arrays",
        rule,
        "*",
        "* Every group has its own instance. The AC source of a group sits between",
        "* the shared S/D level and that group's S/D net, and its charge returns",
        "* through 0 V ammeters in both gate lines, which are summed because T1",
        "* and X are joined in the amplify phase.",
        "",
        f'.include "{header}"',
        f'.include "{netlist}"',
        "",
        rule,
        "* References",
        rule,
        "",
        f"vgate     gate      0         dc {GATE_V:.2f}",
        f"vsd       sd        0         dc {SD_V:.2f}",
        "",
    ]
    for cell in CELLS:
        lines += _instances(cell)

    lines += [
        rule,
        "* Analysis",
        rule,
        "",
        ".control",
        "set num_threads=1",
        f"ac lin 1 {FREQUENCY / 1e6:g}meg {FREQUENCY / 1e6:g}meg",
        f"let scale = 1e15 / (2 * pi * {FREQUENCY:.0f})",
    ]
    for cell in CELLS:
        for group in GROUPS:
            name = f"{TAGS[cell]}_{group}"
            lines.append(f"let c_{name} = imag(i(vt{name}) + i(vx{name})) * scale")

    # The rows carry no equals sign, so signoff does not take them as figures
    for cell in CELLS:
        values = " ".join(f"$&c_{TAGS[cell]}_{group}" for group in GROUPS)
        lines.append(f"echo {ROW} {cell} {values}")
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


def simulate(folder, header, netlist, ngspice="ngspice"):
    """One ngspice run of the deck in folder. Returns its log, and any failure raises."""
    folder = Path(folder)
    if shutil.which(ngspice) is None:
        raise ValueError(f"{ngspice} is not on the PATH")
    (folder / DECK).write_text(deck(Path(header).resolve(), Path(netlist).resolve()))
    return ngspice_run.batch(DECK, folder, LOG, TIMEOUT, ngspice, where="caparea")


def read_log(path):
    """C1a, C1b and C2 of every array, from rows 'capgroups CELL C1A C1B C2' (fF)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no log at {path}")
    found = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        words = line.split()
        if not words or words[0] != ROW:
            continue
        where = f"{path}:{number}"
        if len(words) != 5 or words[1] not in CELLS:
            raise ValueError(f"{where}: expected '{ROW} CELL C1A C1B C2', got '{line.strip()}'")
        if words[1] in found:
            raise ValueError(f"{where}: a second row for {words[1]}")
        values = [cv.read_number(word, where) for word in words[2:]]
        if min(values) <= 0:
            raise ValueError(f"{where}: a capacitance of {words[1]} is not positive")
        found[words[1]] = Groups(*values)

    missing = [cell for cell in CELLS if cell not in found]
    if missing:
        raise ValueError(f"{path} holds no row for {', '.join(missing)}")
    return found


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------


def deviation_pct(value, reference):
    return (value / reference - 1) * 100


def total_errors_pct(groups):
    """C1 + C2 of each MOS build against that of the MiM twin, in percent."""
    return {cell: deviation_pct(groups[cell].total, groups[MIM].total) for cell in (PLAIN, STACKED)}


def check_builds(groups, typical):
    """The three arrays must be one capacitor: split, C2 and total within 2 %."""
    for cell in CELLS:
        c = groups[cell]
        split = (c.c1b - c.c1a) / ((c.c1a + c.c1b) / 2) * 100
        if abs(split) > LIMIT_PCT:
            raise ValueError(f"{cell}: C1b differs from C1a by {split:+.2f} %, beyond {LIMIT_PCT:g} %")
        ratio = deviation_pct(c.c2, 2 * c.c1a)
        if abs(ratio) > LIMIT_PCT:
            raise ValueError(f"{cell}: C2 differs from twice C1a by {ratio:+.2f} %, beyond {LIMIT_PCT:g} %")

    # The kit moves cap_mim_m3_1 by about 13 % at its cap corners and the nvt
    # gate by under 2 %, so builds drawn equal part beyond the limit there.
    # Their totals are therefore compared at the typical corner only.
    if not typical:
        return
    for cell, error in total_errors_pct(groups).items():
        if abs(error) > LIMIT_PCT:
            raise ValueError(f"{cell}: C1 + C2 differs from that of {MIM} by {error:+.2f} %, "
                             f"beyond {LIMIT_PCT:g} %")


def layout_areas(root):
    root = Path(root)
    return {cell: cv.cell_area_um2(root / GDS.format(cell=cell)) for cell in CELLS}


def capm_edges(root, count_edges):
    """Lower-layer edges under capm in each MOS build, as count_edges(path) finds them."""
    return {cell: count_edges(Path(root) / GDS.format(cell=cell)) for cell in (PLAIN, STACKED)}


def figures(groups, areas, typical=True, edges=None):
    """Area ratios at equal C1 + C2, with the capacitances and areas behind them.

    The best ratio is taken over the builds that keep the kit's rule
    capm.10, because a build that breaks it cannot be made."""
    check_builds(groups, typical)
    edges = edges or {PLAIN: 0, STACKED: 0}
    mim_per_ff = areas[MIM] / groups[MIM].total
    ratios = {cell: areas[cell] / groups[cell].total / mim_per_ff for cell in (PLAIN, STACKED)}
    legal = [ratio for cell, ratio in ratios.items() if edges[cell] == 0]
    if not legal:
        raise ValueError("every MOS build breaks capm.10, so no area can be compared")

    found = {
        "mos_to_mim":     min(legal),
        "plain_to_mim":   ratios[PLAIN],
        "stacked_to_mim": ratios[STACKED],
    }
    for cell in (PLAIN, STACKED):
        found[f"capm10_edges_{cell}"] = edges[cell]
    for cell, error in total_errors_pct(groups).items():
        found[f"total_error_{cell}_pct"] = error
    for cell in CELLS:
        c = groups[cell]
        found[f"c1a_{cell}_ff"]     = c.c1a
        found[f"c1b_{cell}_ff"]     = c.c1b
        found[f"c2_{cell}_ff"]      = c.c2
        found[f"c_total_{cell}_ff"] = c.total
        found[f"area_{cell}_um2"]   = areas[cell]
    return found


def lines(found):
    return [f"{name} = {value:.6g}" for name, value in found.items()]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------


def run(root, environment, count_edges, simulate=simulate):
    """Figures of the caparea bench, from the project's root and signoff's variables.

    count_edges(path) gives the lower-layer edges under capm in a GDS,
    zero where it holds no capm."""
    unset = [name for name in ENVIRONMENT if not environment.get(name)]
    if unset:
        raise ValueError(f"{', '.join(unset)} not set")
    folder  = Path(environment["SIGNOFF_DIR"])
    header  = Path(environment["SIGNOFF_HEADER"])
    netlist = Path(environment["SIGNOFF_NETLIST"])
    if not folder.is_dir():
        raise ValueError(f"no run folder at {folder}")
    if not header.is_file():
        raise ValueError(f"no corner header at {header}")

    typical = environment["SIGNOFF_PROCESS"] == "tt" and environment["SIGNOFF_CAP"] == "typ"

    check_cells(netlist)
    areas = layout_areas(root)
    edges = capm_edges(root, count_edges)
    groups = read_log(simulate(folder, header, netlist))
    return figures(groups, areas, typical, edges)
