# ----------------------------------------------------------------------------
# test_caparea.py
# Area ratios, build checks and inputs of the caparea bench
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from coomcap.checks.capmcheck import count_edges
from coomcap.study import caparea
from coomcap.study.caparea import MIM, PLAIN, STACKED, Groups

ROOT  = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "caparea.py"
CELLS = ROOT / "tests" / "cases" / "caparea" / "cells.spice"

NVT_MODEL = "sky130_fd_pr__nfet_03v3_nvt"
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"

# C1a = C1b = 125 fF and C2 = 250 fF, so C1 + C2 = 500 fF
EQUAL = "125 125 250"


def write_gds(path, width_um, height_um):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(path.stem)
    top.shapes(layout.layer(68, 20)).insert(kdb.DBox(0, 0, width_um, height_um))
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))


def project(tmp_path, boxes=None, netlist=None, process="tt", cap="typ"):
    """A project root with the three layouts, a run folder and signoff's variables."""
    boxes = boxes or {PLAIN: (20.0, 20.0), MIM: (30.0, 20.0), STACKED: (25.0, 20.0)}
    for cell, (width, height) in boxes.items():
        write_gds(tmp_path / "build" / "gds" / f"{cell}.gds", width, height)
    folder = tmp_path / "run"
    folder.mkdir()
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(netlist if netlist is not None else CELLS.read_text())
    return {
        "SIGNOFF_DIR":     str(folder),
        "SIGNOFF_HEADER":  str(header),
        "SIGNOFF_NETLIST": str(cells),
        "SIGNOFF_PROCESS": process,
        "SIGNOFF_CAP":     cap,
    }


def logged(rows):
    """A stand-in for the ngspice run that writes the given log rows."""
    def simulate(folder, header, netlist):
        log = Path(folder) / caparea.LOG
        log.write_text("Doing analysis at TEMP = 27.000000\n" + "".join(f"{row}\n" for row in rows))
        return log
    return simulate


def rows(plain=EQUAL, mim=EQUAL, stacked=EQUAL):
    return [f"capgroups {PLAIN} {plain}", f"capgroups {MIM} {mim}", f"capgroups {STACKED} {stacked}"]


def edited(cell, old, new):
    """The case netlist with one replacement inside one subcircuit."""
    text = CELLS.read_text()
    start = text.index(f".subckt {cell} ")
    end = text.index(f".ends {cell}")
    block = text[start:end]
    assert old in block
    return text[:start] + block.replace(old, new) + text[end:]


def groups(plain=(125, 125, 250), mim=(125, 125, 250), stacked=(125, 125, 250)):
    return {PLAIN: Groups(*plain), MIM: Groups(*mim), STACKED: Groups(*stacked)}


AREAS = {PLAIN: 400.0, MIM: 600.0, STACKED: 500.0}


# ----------------------------------------------------------------------------
# Ratios
# ----------------------------------------------------------------------------


def test_ratio_matches_hand_calculation_from_drawn_boxes(tmp_path):
    # (400 um2 / 500 fF) / (600 um2 / 500 fF) = 0.6667 and (500 / 500) / (600 / 500) = 0.8333
    environment = project(tmp_path)
    printed = caparea.lines(caparea.run(tmp_path, environment, count_edges, simulate=logged(rows())))
    assert "plain_to_mim = 0.666667" in printed
    assert "stacked_to_mim = 0.833333" in printed
    assert "mos_to_mim = 0.666667" in printed
    assert "area_cap_array_um2 = 400" in printed
    assert "area_mimcap_array_um2 = 600" in printed
    assert "c_total_mimcap_array_ff = 500" in printed


@pytest.mark.parametrize("plain_area, stacked_area, best", [(300.0, 450.0, 0.5), (450.0, 300.0, 0.5)])
def test_best_of_two_mos_ratios_in_both_orders(plain_area, stacked_area, best):
    found = caparea.figures(groups(), {PLAIN: plain_area, MIM: 600.0, STACKED: stacked_area})
    assert found["mos_to_mim"] == pytest.approx(best)
    assert max(found["plain_to_mim"], found["stacked_to_mim"]) == pytest.approx(0.75)


@pytest.mark.parametrize("edges, best", [({PLAIN: 0, STACKED: 12}, 0.75), ({PLAIN: 12, STACKED: 0}, 0.5)])
def test_build_that_breaks_capm10_is_not_the_best(edges, best):
    # plain 450 um2, stacked 300 um2, MiM 600 um2, all at 500 fF
    found = caparea.figures(groups(), {PLAIN: 450.0, MIM: 600.0, STACKED: 300.0}, edges=edges)
    assert found["mos_to_mim"] == pytest.approx(best)
    assert found["stacked_to_mim"] == pytest.approx(0.5)


def test_no_legal_build_fails():
    with pytest.raises(ValueError, match="capm.10"):
        caparea.figures(groups(), {PLAIN: 450.0, MIM: 600.0, STACKED: 300.0}, edges={PLAIN: 1, STACKED: 1})


# ----------------------------------------------------------------------------
# Equal builds
# ----------------------------------------------------------------------------


def off_by(kind, pct):
    x = pct / 100
    if kind == "split":
        return groups(plain=(125 * (1 - x / 2), 125 * (1 + x / 2), 250))
    if kind == "c2":
        return groups(mim=(125, 125, 250 * (1 + x)))
    if kind == "total_plain":
        return groups(plain=(125 * (1 + x), 125 * (1 + x), 250 * (1 + x)))
    return groups(stacked=(125 * (1 + x), 125 * (1 + x), 250 * (1 + x)))


@pytest.mark.parametrize("kind", ["split", "c2", "total_plain", "total_stacked"])
@pytest.mark.parametrize("sign", [1, -1])
def test_just_past_each_limit_fails(kind, sign):
    assert caparea.figures(off_by(kind, sign * 1.9), AREAS)["mos_to_mim"] > 0
    with pytest.raises(ValueError, match="beyond 2 %"):
        caparea.figures(off_by(kind, sign * 2.1), AREAS)


def test_totals_are_compared_at_the_typical_corner_only(tmp_path):
    # At ss_hot the kit raises cap_mim_m3_1 by about 13 %
    mim = rows(mim="141.25 141.25 282.5")
    with pytest.raises(ValueError, match="differs from that of mimcap_array by -11.50 %"):
        caparea.run(tmp_path / "tt", project(tmp_path / "tt"), count_edges, simulate=logged(mim))
    found = caparea.run(tmp_path / "ss", project(tmp_path / "ss", process="ss", cap="high"), count_edges,
                        simulate=logged(mim))
    assert found["total_error_cap_array_pct"] == pytest.approx(-11.504, abs=1e-3)

    split = rows(plain="125 130 250", mim="141.25 141.25 282.5")
    with pytest.raises(ValueError, match="C1b differs from C1a"):
        caparea.run(tmp_path / "ss2", project(tmp_path / "ss2", process="ss", cap="high"), count_edges,
                    simulate=logged(split))


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------


def test_missing_layout_fails(tmp_path):
    environment = project(tmp_path)
    (tmp_path / "build" / "gds" / f"{MIM}.gds").unlink()
    with pytest.raises(ValueError, match="no layout at .*mimcap_array.gds"):
        caparea.run(tmp_path, environment, count_edges, simulate=logged(rows()))


@pytest.mark.parametrize("netlist, message", [
    (edited(STACKED, f".subckt {STACKED} ", ".subckt other_array "), "holds no subcircuit moscap_stack_nvt"),
    (edited(PLAIN, NVT_MODEL, "sky130_fd_pr__nfet_01v8_lvt"), f"cap_array holds no {NVT_MODEL}"),
    (edited(STACKED, NVT_MODEL, "sky130_fd_pr__nfet_01v8_lvt"), f"moscap_stack_nvt holds no {NVT_MODEL}"),
    (edited(MIM, MIM_MODEL, "sky130_fd_pr__cap_mim_m3_2"), f"mimcap_array holds no {MIM_MODEL}"),
    (edited(STACKED, MIM_MODEL, "sky130_fd_pr__cap_mim_m3_2"), f"moscap_stack_nvt holds no {MIM_MODEL}"),
    (edited(MIM, "T1 X A B F VSS", "T1 X B A F VSS"), "mimcap_array has ports T1 X B A F VSS"),
])
def test_wrong_netlist_fails(tmp_path, netlist, message):
    environment = project(tmp_path, netlist=netlist)
    with pytest.raises(ValueError, match=message):
        caparea.run(tmp_path, environment, count_edges, simulate=logged(rows()))


@pytest.mark.parametrize("log, message", [
    (rows()[:2], "holds no row for moscap_stack_nvt"),
    (rows(stacked="125 125"), "expected 'capgroups CELL C1A C1B C2'"),
    (rows(plain="125 nan 250"), "'nan' is not a finite number"),
    (rows(mim="125 125 2.5e2x"), "'2.5e2x' is not a number"),
    (rows(stacked="125 -125 250"), "not positive"),
    (rows() + [f"capgroups {PLAIN} {EQUAL}"], "a second row for cap_array"),
])
def test_garbled_log_fails(tmp_path, log, message):
    environment = project(tmp_path)
    with pytest.raises(ValueError, match=message):
        caparea.run(tmp_path, environment, count_edges, simulate=logged(log))


@pytest.mark.parametrize("name", caparea.ENVIRONMENT)
def test_unset_variable_fails(tmp_path, name):
    environment = project(tmp_path)
    del environment[name]
    with pytest.raises(ValueError, match=f"{name} not set"):
        caparea.run(tmp_path, environment, count_edges, simulate=logged(rows()))


# ----------------------------------------------------------------------------
# Deck and run
# ----------------------------------------------------------------------------


def test_deck_includes_run_files_and_three_instances_of_each_array():
    text = caparea.deck(Path("/run/header.spice"), Path("/run/cells.spice"))
    assert '.include "/run/header.spice"' in text and '.include "/run/cells.spice"' in text
    assert "set num_threads=1" in text
    instances = [line.split()[-1] for line in text.splitlines() if line.startswith("x")]
    assert sorted(instances) == sorted([PLAIN, MIM, STACKED] * 3)


def driven_ports(text, netlist):
    """Instance, array and port that each AC source of a deck drives, ports by the netlist's order."""
    ports = {cell: found[0] for cell, found in caparea.read_cells(netlist).items()}
    statements = [line.split() for line in text.splitlines() if line and not line.startswith(("*", "."))]
    instances = {words[0]: (words[-1], words[1:-1]) for words in statements if words[0].startswith("x")}
    driven = {}
    for words in statements:
        if words[0].startswith("v") and "ac" in words:
            node = words[1] if words[2] == "sd" else words[2]
            driven[words[0]] = [(name, cell, port) for name, (cell, nets) in instances.items()
                                for net, port in zip(nets, ports[cell]) if net == node]
    return driven


def swapped_a_b(cell):
    return edited(cell, f".subckt {cell} T1 X A B F VSS", f".subckt {cell} T1 X B A F VSS")


def test_each_source_drives_its_own_group_port():
    text = caparea.deck(Path("/run/header.spice"), CELLS)
    driven = driven_ports(text, CELLS)
    expected = {}
    for cell, tag in caparea.TAGS.items():
        for group in caparea.GROUPS:
            expected[f"vs{tag}_{group}"] = [(f"x{tag}_{group}", cell, group.upper())]
    assert driven == expected

    # the row of each array lists its groups as C1a, C1b and C2
    for cell, tag in caparea.TAGS.items():
        assert f"echo capgroups {cell} $&c_{tag}_a $&c_{tag}_b $&c_{tag}_f" in text


@pytest.mark.parametrize("cell", [PLAIN, MIM, STACKED])
def test_netlist_with_a_and_b_swapped_fails_before_simulating(tmp_path, cell):
    # The deck wires ports by position, so a source meant for A would drive B
    netlist = swapped_a_b(cell)
    (tmp_path / "swapped.spice").write_text(netlist)
    tag = caparea.TAGS[cell]
    driven = driven_ports(caparea.deck(Path("/run/header.spice"), CELLS), tmp_path / "swapped.spice")
    assert driven[f"vs{tag}_a"] == [(f"x{tag}_a", cell, "B")]
    assert driven[f"vs{tag}_b"] == [(f"x{tag}_b", cell, "A")]

    # and the bench refuses it before any run, so C1a and C1b are never swapped
    def simulate(folder, header, netlist):
        raise AssertionError("the bench simulated a netlist with A and B swapped")

    environment = project(tmp_path / "project", netlist=netlist)
    with pytest.raises(ValueError, match=f"{cell} has ports T1 X B A F VSS, not T1 X A B F VSS"):
        caparea.run(tmp_path / "project", environment, count_edges, simulate=simulate)


@pytest.mark.parametrize("script, message", [
    ("exit 1", "ngspice exited with 1"),
    ("echo 'Error: unknown subckt: xpl_a'", "ngspice reported 'Error: unknown subckt"),
])
def test_failed_ngspice_run_fails(tmp_path, script, message):
    ngspice = tmp_path / "ngspice"
    ngspice.write_text(f"#!/bin/sh\n{script}\n")
    ngspice.chmod(0o755)
    with pytest.raises(ValueError, match=message):
        caparea.simulate(tmp_path, tmp_path / "header.spice", CELLS, ngspice=str(ngspice))


def test_bench_exits_non_zero_without_its_variables(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, str(BENCH)], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert "caparea: SIGNOFF_DIR" in done.stderr
    assert done.stdout == ""
