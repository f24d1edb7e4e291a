# ----------------------------------------------------------------------------
# test_ringcheck.py
# Guard-ring layout check on drawn rings and specimens
# ----------------------------------------------------------------------------

import math
import re
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from coomcap import build
from coomcap.checks import ringcheck
from coomcap.pdk import draw
from coomcap.primitives import guardring
from coomcap.specimens import SPECIMENS
from conftest import region

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "guard_rings"
INNER = kdb.DBox(0, 0, 6, 4)
PATCH = kdb.DBox(2, 1.5, 4, 2.5)


# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------


def patch(cell, kind):
    """A diffusion patch of the type that a ring of that kind guards."""
    draw.draw(cell, "diff", PATCH)
    draw.draw(cell, "nsdm" if kind == "p" else "psdm", draw.grow(PATCH, 0.125))


def ringed(layout, name="ring", kind="p", net="VSS"):
    cell = guardring.guard_ring(layout, name, INNER, kind, net=net)
    patch(cell, kind)
    return cell


def cut_tap(cell, box):
    """Remove tap under a box, leaving the rest of the ring drawn."""
    layout = cell.layout()
    shapes = cell.shapes(draw.layer(layout, "tap"))
    kept = kdb.Region(shapes) - kdb.Region(box.to_itype(layout.dbu))
    shapes.clear()
    shapes.insert(kept)


def write(tmp_path, layout, name="ring"):
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def run(capsys, listed, *paths):
    """Exit code, printed lines and error text of the command line."""
    code = ringcheck.main([str(listed), *map(str, paths)])
    printed = capsys.readouterr()
    return code, printed.out.splitlines(), printed.err


# ----------------------------------------------------------------------------
# Single rings
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("kind, listed", [("p", "ring_p.txt"), ("n", "ring_n.txt")])
def test_closed_ring_passes(tmp_path, capsys, kind, listed):
    layout = draw.new_layout()
    ringed(layout, kind=kind, net="VSS" if kind == "p" else "VDD")
    code, lines, _ = run(capsys, CASES / listed, write(tmp_path, layout))
    assert code == 0, lines
    assert lines[0].startswith("pass ring")
    assert lines[-1] == "ringcheck: all 1 entries passed"


def test_ring_with_one_grid_step_gap_fails(tmp_path, capsys):
    layout = draw.new_layout()
    cell = ringed(layout)
    cut_tap(cell, kdb.DBox(-0.5, 2.0, 0.1, 2.005))
    code, lines, _ = run(capsys, CASES / "ring_p.txt", write(tmp_path, layout))
    assert code == 1
    assert "FAIL ring ndiff p VSS: no closed p ring around the piece at (3.000, 2.000)" in lines[0]
    assert lines[-1] == "ringcheck: 1 of 1 entries failed"


@pytest.mark.parametrize("drawn, well, listed", [
    ("n", False, "ring_p.txt"),
    ("p", False, "ring_n.txt"),
    ("p", True, "ring_p.txt"),
])
def test_ring_of_wrong_type_fails(tmp_path, capsys, drawn, well, listed):
    layout = draw.new_layout()
    wanted = "p" if listed == "ring_p.txt" else "n"
    cell = guardring.guard_ring(layout, "ring", INNER, drawn, net="VSS" if wanted == "p" else "VDD")
    patch(cell, wanted)
    if well:
        draw.draw(cell, "nwell", draw.grow(INNER, 1.0))
    code, lines, _ = run(capsys, CASES / listed, write(tmp_path, layout))
    assert code == 1
    assert f"no closed {wanted} ring around" in lines[0]


def test_n_ring_outside_nwell_fails(tmp_path, capsys):
    layout = draw.new_layout()
    cell = ringed(layout, "bare_n", kind="n", net="VDD")
    cell.shapes(draw.layer(layout, "nwell")).clear()
    assert region(cell, "nwell").is_empty()
    assert not region(cell, "tap").is_empty() and not region(cell, "nsdm").is_empty()
    code, lines, _ = run(capsys, CASES / "bare_n.txt", write(tmp_path, layout, "bare_n"))
    assert code == 1
    assert lines[0].startswith("FAIL bare_n pdiff n VDD: no closed n ring around the piece at (3.000, 2.000)")
    assert lines[-1] == "ringcheck: 1 of 1 entries failed"


@pytest.mark.parametrize("net, message", [
    ("VDD", "the p ring around the piece at (3.000, 2.000) is on net VDD"),
    (None, "the p ring around the piece at (3.000, 2.000) is on no named net"),
])
def test_ring_on_wrong_net_fails(tmp_path, capsys, net, message):
    layout = draw.new_layout()
    cell = layout.create_cell("ring")
    ring = guardring.draw_ring(cell, INNER, "p")
    if net:
        draw.pin(cell, "met1", net, ring.sides["bottom"])
    patch(cell, "p")
    code, lines, _ = run(capsys, CASES / "ring_p.txt", write(tmp_path, layout))
    assert code == 1
    assert message in lines[0]


# ----------------------------------------------------------------------------
# Contacts
# ----------------------------------------------------------------------------


def bottom_cuts_with_gap(layout, gap):
    """A P+ ring whose bottom side holds cuts at 0.34 um pitch but for one gap.

    The farthest points from a contact are then the midpoints of the gap on
    both tap edges, which lie 0.12 um beyond the cut edge across the side.
    """
    cell = layout.create_cell("ring")
    ring = guardring.draw_ring(cell, INNER, "p")
    draw.pin(cell, "met1", "VSS", ring.sides["bottom"])
    patch(cell, "p")

    shapes = cell.shapes(draw.layer(layout, "licon"))
    kept = [shape.dbox for shape in shapes.each() if shape.dbox.bottom > -0.01]
    shapes.clear()
    for box in kept:
        draw.draw(cell, "licon", box)
    centres = [0.2 + 0.34 * step for step in range(8)]
    first = centres[-1] + 0.17 + gap
    centres += [first + 0.34 * step for step in range(4)]
    y = -guardring.TAP_WIDTH / 2
    for x in centres:
        draw.box(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    return cell, math.hypot(gap / 2, guardring.TAP_WIDTH / 2 - 0.085)


def test_contact_gap_just_inside_limit_passes(tmp_path):
    layout = draw.new_layout()
    _, farthest = bottom_cuts_with_gap(layout, 1.975)
    assert farthest == pytest.approx(0.99476, abs=1e-5)
    result, = ringcheck.check(CASES / "ring_p.txt", [write(tmp_path, layout)])
    assert result.passed, result.detail
    ring, = result.rings
    assert farthest <= ring.reach <= farthest + 0.003
    assert ring.width == pytest.approx(guardring.TAP_WIDTH)


def test_contact_gap_just_past_limit_fails(tmp_path):
    layout = draw.new_layout()
    _, farthest = bottom_cuts_with_gap(layout, 1.995)
    assert farthest == pytest.approx(1.00469, abs=1e-5)
    result, = ringcheck.check(CASES / "ring_p.txt", [write(tmp_path, layout)])
    assert not result.passed
    assert "has a stretch with no contact within 1.0 um at (" in result.detail


def test_cuts_without_li_do_not_count(tmp_path):
    layout = draw.new_layout()
    cell = ringed(layout)
    li = cell.shapes(draw.layer(layout, "li"))
    kept = kdb.Region(li) - kdb.Region(kdb.DBox(1.0, -0.5, 4.0, 0.1).to_itype(layout.dbu))
    li.clear()
    li.insert(kept)
    result, = ringcheck.check(CASES / "ring_p.txt", [write(tmp_path, layout)])
    assert not result.passed
    assert "stretch with no contact" in result.detail


@pytest.mark.parametrize("wide", ["top", "left"])
def test_least_width_is_the_narrowest_side(tmp_path, wide):
    layout = draw.new_layout()
    cell = ringed(layout)
    outer = draw.grow(INNER, guardring.TAP_WIDTH)
    extra = kdb.DBox(outer.left, outer.top, outer.right, outer.top + 0.2) if wide == "top" \
        else kdb.DBox(outer.left - 0.2, outer.bottom, outer.left, outer.top)
    draw.draw(cell, "tap", extra)
    draw.draw(cell, "psdm", draw.grow(extra, 0.125))
    result, = ringcheck.check(CASES / "ring_p.txt", [write(tmp_path, layout)])
    assert result.passed, result.detail
    assert result.rings[0].width == pytest.approx(guardring.TAP_WIDTH)


# ----------------------------------------------------------------------------
# Targets and entries
# ----------------------------------------------------------------------------


def test_box_targets(tmp_path, capsys):
    layout = draw.new_layout()
    ringed(layout)
    code, lines, _ = run(capsys, CASES / "boxes.txt", write(tmp_path, layout))
    assert code == 1
    assert lines[0].startswith("pass ring 1.0,1.0,5.0,3.0 p VSS")
    assert lines[1].startswith("FAIL ring -1.0,1.0,5.0,3.0 p VSS: no closed p ring")


def test_empty_target_fails(tmp_path, capsys):
    layout = draw.new_layout()
    ringed(layout)
    code, lines, _ = run(capsys, CASES / "empty_target.txt", write(tmp_path, layout))
    assert code == 1
    assert "the target pdiff is empty in cell ring" in lines[0]


@pytest.mark.parametrize("inner_net, outer_net, expected", [
    ("VSS", "VDD", "inner"),
    ("VDD", "VSS", "outer"),
    ("VSS", "VSS", "inner"),
])
def test_nested_rings_report_innermost_qualifying(tmp_path, inner_net, outer_net, expected):
    layout = draw.new_layout()
    cell = layout.create_cell("ring")
    rings = {}
    for place, net, inner in (("inner", inner_net, INNER), ("outer", outer_net, draw.grow(INNER, 2.0))):
        rings[place] = guardring.draw_ring(cell, inner, "p")
        draw.pin(cell, "met1", net, rings[place].sides["bottom"])
    patch(cell, "p")
    result, = ringcheck.check(CASES / "ring_p.txt", [write(tmp_path, layout)])
    assert result.passed, result.detail
    reported, = result.rings
    assert reported.net == "VSS"
    assert reported.box == rings[expected].outer


@pytest.mark.parametrize("listed, order", [("good_bad.txt", ["good", "bad"]), ("bad_good.txt", ["bad", "good"])])
def test_one_failing_entry_fails_the_list(tmp_path, capsys, listed, order):
    layout = draw.new_layout()
    ringed(layout, "good")
    bad = ringed(layout, "bad")
    cut_tap(bad, kdb.DBox(2.0, -0.5, 2.005, 0.1))
    code, lines, _ = run(capsys, CASES / listed, write(tmp_path, layout))
    assert code == 1
    for line, name in zip(lines, order):
        assert line.startswith(("pass " if name == "good" else "FAIL ") + name)
    assert lines[-1] == "ringcheck: 1 of 2 entries failed"


def test_cell_in_no_gds_fails(tmp_path, capsys):
    layout = draw.new_layout()
    ringed(layout, "other")
    code, lines, _ = run(capsys, CASES / "ring_p.txt", write(tmp_path, layout))
    assert code == 1
    assert "cell ring is in none of the GDS files" in lines[0]


def test_cell_in_two_gds_fails(tmp_path, capsys):
    paths = []
    for name in ("first", "second"):
        layout = draw.new_layout()
        ringed(layout)
        paths.append(write(tmp_path, layout, name))
    code, lines, _ = run(capsys, CASES / "ring_p.txt", *paths)
    assert code == 1
    assert "cell ring is ambiguous" in lines[0]


# ----------------------------------------------------------------------------
# Inputs it cannot use
# ----------------------------------------------------------------------------


def test_missing_gds_fails(tmp_path, capsys):
    code, lines, error = run(capsys, CASES / "ring_p.txt", tmp_path / "absent.gds")
    assert code == 2
    assert "no GDS file" in error
    assert not lines


def test_missing_list_fails(tmp_path, capsys):
    layout = draw.new_layout()
    ringed(layout)
    code, _, error = run(capsys, tmp_path / "absent.txt", write(tmp_path, layout))
    assert code == 2
    assert "cannot read the list" in error


def test_empty_list_fails(tmp_path, capsys):
    layout = draw.new_layout()
    ringed(layout)
    code, _, error = run(capsys, CASES / "empty.txt", write(tmp_path, layout))
    assert code == 2
    assert "lists no entry" in error


@pytest.mark.parametrize("listed, message", [
    ("garbled_columns.txt", "expected cell, target, ring and net"),
    ("garbled_target.txt", "unknown target 'pwell'"),
    ("garbled_ring.txt", "unknown ring type 'x'"),
    ("garbled_box.txt", "unknown target '1.0,1.0,5.0'"),
    ("garbled_flat_box.txt", "the box 5.0,1.0,1.0,3.0 has no area"),
])
def test_garbled_line_fails(tmp_path, capsys, listed, message):
    layout = draw.new_layout()
    ringed(layout)
    code, lines, error = run(capsys, CASES / listed, write(tmp_path, layout))
    assert code == 2
    assert f"{listed} line 3: {message}" in error
    assert not lines


def test_no_gds_given_fails(capsys):
    code, _, error = run(capsys, CASES / "ring_p.txt")
    assert code == 2
    assert "LIST GDS" in error


# ----------------------------------------------------------------------------
# Specimens
# ----------------------------------------------------------------------------


def test_specimens_pass_their_list(tmp_path, capsys):
    paths = build.build(tmp_path)
    code, lines, _ = run(capsys, ROOT / "signoff" / "guard_rings.txt", *paths)
    assert code == 0, lines
    assert lines[0].startswith("pass moscap_nvt ndiff p VSS")


def test_every_specimen_is_listed_built_and_signed_off():
    listed = {entry.cell for entry in ringcheck.read_list(ROOT / "signoff" / "guard_rings.txt")}
    makefile = (ROOT / "Makefile").read_text()
    built = set(re.search(r"^SPECIMENS\s*:=\s*(.*)$", makefile, re.MULTILINE).group(1).split())
    signed = set()
    for name in ("primitives", "column"):
        config = tomllib.loads((ROOT / "signoff" / f"{name}.toml").read_text())
        signed |= set(config["library"]["cells"])
    assert built == signed == set(SPECIMENS)

    # the MiM twin holds no diffusion, so no ring is listed for it
    assert listed == set(SPECIMENS) - {"mimcap_array"}