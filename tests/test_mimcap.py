# ----------------------------------------------------------------------------
# test_mimcap.py
# MiM-capacitor array: placement, spacing, unit size, ports
# ----------------------------------------------------------------------------

import dataclasses
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb
import pytest

from coomcap.checks.connect import Connectivity
from coomcap.pdk import draw, spice
from coomcap.pdk.schematic import Group
from coomcap.pdk.tech import GRID, LAYERS
from coomcap.primitives import mimcap, stack
from coomcap.primitives.mimcap import (BUS_EDGE, DUMMY_WIDTH, PATTERN, PLATE_GAP, PORTS, SAME_GAP, TAB, TAB_GAP,
                                       TARGETS, capacitance, check_layout, check_line, check_targets, gaps, half_turn,
                                       labels, mimcap_array, mimcap_specimen, unit_instances, unit_side)
from coomcap.primitives.moscap import DUMMY_GROUP, GROUP_PROPERTY, centroid, check_pattern
from conftest import built, edited, on_metal, region

CASES = Path(__file__).resolve().parent / "cases" / "mimcap"
NAME = "mimcap_array"
UNIT = 3.74


def split_groups(first=4, second=4, feedback=8):
    return [Group("C1a", "A", "T1", "A", first), Group("C1b", "B", "T1", "B", second),
            Group("C2", "F", "X", "F", feedback)]


def draw_array(pattern=PATTERN, groups=None, w=UNIT, l=UNIT):
    return mimcap_array(draw.new_layout(), "trial", w, l, groups or split_groups(), pattern)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return built(tmp_path_factory.mktemp("gds"), [NAME])[NAME]


def capm_boxes(layout):
    """capm of every unit instance, by group, read back from GDS."""
    top = layout.top_cell()
    boxes = {}
    for instance in top.each_inst():
        unit = layout.cell(instance.cell_index)
        shape = next(iter(region(unit, "capm").each())).bbox()
        boxes.setdefault(instance.property(GROUP_PROPERTY), []).append(instance.dcplx_trans * shape.to_dtype(layout.dbu))
    return boxes


# ----------------------------------------------------------------------------
# Pattern
# ----------------------------------------------------------------------------


def test_pattern_is_common_centroid():
    check_pattern(PATTERN, split_groups())
    for letter in "ABF":
        assert centroid(PATTERN, letter) == (Fraction(3, 2), Fraction(3, 2))


def test_pattern_off_centre_fails():
    with pytest.raises(ValueError, match="centroid"):
        check_pattern(["AFFA", "AFFA", "BFFB", "BFFB"], split_groups())


def test_half_turn_maps_one_half_onto_the_other():
    assert half_turn(PATTERN, "A", "B") == PATTERN
    check_layout(PATTERN, split_groups(), (("C1a", "C1b"),))


def test_centred_pattern_without_half_turn_fails():
    pattern = ["AFFA", "BFFB", "BFFB", "AFFA"]
    check_pattern(pattern, split_groups())
    with pytest.raises(ValueError, match="half turn"):
        check_layout(pattern, split_groups(), (("C1a", "C1b"),))


def test_split_halves_off_the_outer_columns_fail():
    with pytest.raises(ValueError, match="outer columns"):
        draw_array(["FABF", "FBAF", "FBAF", "FABF"])


def test_unequal_halves_fail():
    with pytest.raises(ValueError, match="split halves differ"):
        draw_array(groups=split_groups(first=5, second=3))


def test_built_groups_share_one_centre(written):
    boxes = capm_boxes(written)
    assert [len(boxes[name]) for name in ("C1a", "C1b", "C2", DUMMY_GROUP)] == [4, 4, 8, 8]
    centres = {}
    for name in ("C1a", "C1b", "C2"):
        points = [box.center() for box in boxes[name]]
        centres[name] = (sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))
    for name in ("C1b", "C2"):
        assert centres[name] == pytest.approx(centres["C1a"], abs=GRID)


def test_half_turn_maps_the_drawn_array_onto_itself(written):
    top = written.top_cell()
    outline = top.bbox()
    turn = kdb.Trans(2, False, outline.left + outline.right, outline.bottom + outline.top)
    for name in ("capm", "met1", "via1", "met2", "via2", "met3", "via3", "met4"):
        drawn = region(top, name)
        assert (drawn.transformed(turn) ^ drawn).is_empty(), name
    boxes = capm_boxes(written)
    turned = sorted((turn * box.to_itype(written.dbu)).center().to_s() for box in boxes["C1a"])
    assert turned == sorted(box.to_itype(written.dbu).center().to_s() for box in boxes["C1b"])


# ----------------------------------------------------------------------------
# Spacing
# ----------------------------------------------------------------------------


def test_gaps_are_the_kit_minimum():
    assert SAME_GAP == pytest.approx(0.84)                  # capm.2a
    assert PLATE_GAP == pytest.approx(0.14 + 1.2 + 0.14)    # capm.3, capm.2b, capm.3
    assert TAB == pytest.approx(0.14 + 0.20 + 0.065)        # capm.8, via2, met3 over via2
    assert TAB_GAP == pytest.approx(TAB + 1.34)             # capm.11 as Magic codes it


def test_unit_pitch_of_the_specimen(written):
    lefts = sorted({round(box.left, 3) for boxes in capm_boxes(written).values() for box in boxes})
    bottoms = sorted({round(box.bottom, 3) for boxes in capm_boxes(written).values() for box in boxes})
    assert [round(b - a, 3) for a, b in zip(lefts, lefts[1:])] == [2.745, 5.22, 4.58, 5.22, 5.485]
    assert [round(b - a, 3) for a, b in zip(bottoms, bottoms[1:])] == [5.22, 4.58, 5.22]
    assert gaps(PATTERN) == ([TAB_GAP, PLATE_GAP, SAME_GAP, PLATE_GAP, TAB_GAP],
                             [PLATE_GAP, SAME_GAP, PLATE_GAP])


def test_cell_size():
    array = draw_array()
    assert BUS_EDGE == pytest.approx(0.4 + 0.3 - 0.075)     # met4.5a, met4 width, met4 inset
    assert array.outline.width() == pytest.approx(4 * UNIT + 2 * DUMMY_WIDTH + 2 * TAB_GAP + 2 * PLATE_GAP
                                                  + SAME_GAP + 0.28)
    assert array.outline.height() == pytest.approx(4 * UNIT + 2 * PLATE_GAP + SAME_GAP + 2 * BUS_EDGE)
    assert array.area_um2 == pytest.approx(24.53 * 20.01)
    assert array.cell.dbbox() == array.outline


# ----------------------------------------------------------------------------
# Dummies
# ----------------------------------------------------------------------------


def test_one_thin_dummy_in_each_row_at_both_sides(written):
    boxes = capm_boxes(written)
    dummies = boxes[DUMMY_GROUP]
    units = [box for name in ("C1a", "C1b", "C2") for box in boxes[name]]
    assert {(round(box.width(), 3), round(box.height(), 3)) for box in dummies} == {(1.0, UNIT)}
    assert sorted({round(box.bottom, 3) for box in dummies}) == sorted({round(box.bottom, 3) for box in units})
    left, right = min(box.left for box in units), max(box.right for box in units)
    assert sorted(round(box.right - left, 3) for box in dummies if box.right < left) == [-TAB_GAP] * 4
    assert sorted(round(box.left - right, 3) for box in dummies if box.left > right) == [TAB_GAP] * 4


def test_dummy_under_the_least_capm_width_fails(monkeypatch):
    monkeypatch.setattr(mimcap, "DUMMY_WIDTH", 1.0 - 2 * GRID)
    with pytest.raises(ValueError, match="least capm width"):
        draw_array()


def test_dummy_columns_share_one_ground_plate(written):
    top = written.top_cell()
    nets = Connectivity(written, top)
    dummies = capm_boxes(written)[DUMMY_GROUP]
    plates = {nets.net_at("met3", box.center().x, box.center().y) for box in dummies}
    assert len(plates) == 1
    plate = plates.pop()
    assert plate is not None and plate not in ("A", "B", "F")
    outline = top.dbbox()
    for y in (outline.bottom + BUS_EDGE / 2, outline.top - BUS_EDGE / 2):
        assert nets.net_at("met2", outline.center().x, y) == plate


def test_dummy_columns_without_met2_lines_fall_apart(monkeypatch):
    monkeypatch.setattr(mimcap, "_line", lambda cell, x0, x1, y: None)
    array = draw_array()
    nets = Connectivity(array.layout, array.cell)
    plates = {nets.net_at("met3", box.center().x, box.center().y) for box in array.dummies}
    assert len(plates) == 2


def plate_faults(cell):
    """Places where two bottom plates, tabs included, come within capm.2b."""
    plates = region(cell, "met3")
    return plates.space_check(int(round(1.2 / cell.layout().dbu))).count()


def test_plates_keep_the_bottom_plate_space():
    assert plate_faults(draw_array().cell) == 0


@pytest.mark.parametrize("name", ["TAB_GAP", "PLATE_GAP"])
def test_gap_just_under_the_plate_space_is_caught(monkeypatch, name):
    monkeypatch.setattr(mimcap, name, getattr(mimcap, name) - GRID)
    assert plate_faults(draw_array().cell) > 0


def met4_faults(cell):
    """Places where met4 comes within the wide-metal space of met4.5a."""
    return region(cell, "met4").space_check(int(round(0.4 / cell.layout().dbu))).count()


def test_buses_keep_the_wide_metal_space():
    assert met4_faults(draw_array().cell) == 0


def test_bus_just_inside_the_wide_metal_space_is_caught(monkeypatch):
    monkeypatch.setattr(mimcap, "MIM", dataclasses.replace(mimcap.MIM, met4_wide_space=0.4 - GRID))
    monkeypatch.setattr(mimcap, "BUS_EDGE", BUS_EDGE - GRID)
    assert met4_faults(draw_array().cell) > 0


def test_no_met1_under_capm_and_via2_clear_of_capm(written):
    top = written.top_cell()
    capm = region(top, "capm")
    assert (capm & region(top, "met1")).is_empty()                  # capm.10
    reach = int(round(0.14 / written.dbu))
    assert (capm.sized(reach) & region(top, "via2")).is_empty()     # capm.8
    assert not (capm.sized(reach + 5) & region(top, "via2")).is_empty()


# ----------------------------------------------------------------------------
# Unit size
# ----------------------------------------------------------------------------


def test_unit_side_against_hand_calculation():
    # 2 fF/um2 (3.85 + 0.15)^2 = 32 fF, and sqrt(25 / 2) - 0.15 = 3.3855 um
    assert unit_side(32.0) == pytest.approx(3.85)
    assert capacitance(3.85, 3.85) == pytest.approx(32.0)
    assert unit_side(25.0) == pytest.approx(3.39)
    assert unit_side(2.0 * 3.4649 ** 2) == pytest.approx(3.31)
    assert unit_side(2.0 * 3.4651 ** 2) == pytest.approx(3.32)
    assert capacitance(2.0, 1.0) == pytest.approx(2.0 * 2.15 * 1.15)


def test_unit_side_at_the_least_capm_width():
    assert unit_side(2.0 * 1.15 ** 2) == pytest.approx(1.0)
    with pytest.raises(ValueError, match="least capm width"):
        unit_side(2.6)


@pytest.mark.parametrize("target", [0.0, -32.0])
def test_unit_side_of_no_capacitance_fails(target):
    with pytest.raises(ValueError, match="positive"):
        unit_side(target)


def test_targets_give_the_schematic_unit():
    for name, units in (("C1a", 4), ("C1b", 4), ("C2", 8)):
        assert unit_side(TARGETS[name] / units) == pytest.approx(UNIT)


def test_targets_are_device_values_under_moscap_nvt():
    # extracted C1a and C2 of moscap_nvt at tt, less the MiM wiring
    assert TARGETS["C1a"] == TARGETS["C1b"]
    assert 127.874 - TARGETS["C1a"] == pytest.approx(6.5, abs=0.5)
    assert 255.822 - TARGETS["C2"] == pytest.approx(14.3, abs=1.0)


@pytest.mark.parametrize("name", ["C1a", "C2"])
@pytest.mark.parametrize("step", [-2 * GRID, 2 * GRID])
def test_off_target_group_fails(name, step):
    units = {"C1a": 4, "C2": 8}[name]
    targets = {**TARGETS, name: units * capacitance(UNIT + step, UNIT + step)}
    with pytest.raises(ValueError, match=f"{name}: .* needs W = L"):
        check_targets(split_groups(), UNIT, UNIT, targets)


def test_unit_under_least_width_fails():
    with pytest.raises(ValueError, match="least capm width"):
        draw_array(w=0.99, l=0.99)


def test_unit_off_the_unit_step_fails():
    with pytest.raises(ValueError, match="whole steps of 10 nm"):
        draw_array(w=3.855, l=3.855)


# ----------------------------------------------------------------------------
# Schematics
# ----------------------------------------------------------------------------

UNIT_LINE = "XC2_8 X F sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74"
DUMMY_LINE = "XDUMMY VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1 L=3.74 m=8"
HEADER = ".subckt mimcap_array T1 X A B F VSS"


@pytest.mark.parametrize("old, new, message", [
    ("XC1b_4 T1 B", "XC1a_5 T1 A", "split halves differ"),
    (HEADER, ".subckt mimcap_array T1 X A B F", "ports must be"),
    (HEADER, ".subckt mimcap_array T1 X B A F VSS", "ports must be"),
    ("XC1a_2 T1 A", "XC1a_2 A T1", "one top and one bottom plate net"),
    ("W=3.74 L=3.74", "W=3.75 L=3.75", "needs W = L = 3.74"),
    ("m=8", "m=7", "must be the drawn dummies, W=1 L=3.74 m=8, not W=1 L=3.74 m=7"),
    ("m=8", "m=9", "must be the drawn dummies"),
    ("W=1 L=3.74", "W=0.99 L=3.74", "must be the drawn dummies"),
    ("W=1 L=3.74", "W=3.74 L=1", "must be the drawn dummies"),
    ("W=1 L=3.74", "W=1 L=3.73", "must be the drawn dummies"),
    (DUMMY_LINE, "", "not none"),
    (DUMMY_LINE, DUMMY_LINE.replace("VSS VSS", "VSS T1"), "both plates on VSS"),
    ("m=8", "m=0", "whole count of dummies"),
])
def test_bad_schematic_fails(tmp_path, old, new, message):
    schematic = edited(tmp_path, NAME, old, new)
    with pytest.raises(ValueError, match=message):
        mimcap_specimen(draw.new_layout(), NAME, schematic)


# cap_mim_m3_1 lines as both schematic readers take them, named per reader
LINE = "T1 A sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74"
READERS = {
    "line":    ("XC1a_1", lambda instance: check_line("trial", instance)[:2]),
    "mimcap":  ("XC1a_1", lambda instance: unit_instances(spice.Subckt("trial", [], [instance]))[1:3]),
    "stack":   ("XM1a_1", lambda instance: stack.mim_units("trial", [instance])[1:]),
}


def read_line(tmp_path, text):
    schematic = tmp_path / "line.spice"
    schematic.write_text(f".subckt trial T1 A VSS\n{text}\n.ends\n")
    return spice.read(schematic)["trial"].instances[0]


@pytest.mark.parametrize("reader", READERS)
@pytest.mark.parametrize("extra", ["", " m=1"])
def test_good_line_gives_its_size(tmp_path, reader, extra):
    name, read = READERS[reader]
    assert read(read_line(tmp_path, f"{name} {LINE}{extra}")) == (3.74, 3.74)


@pytest.mark.parametrize("reader", READERS)
@pytest.mark.parametrize("old, new, message", [
    ("m3_1", "m3_2", "is a sky130_fd_pr__cap_mim_m3_2, not a sky130_fd_pr__cap_mim_m3_1"),
    (" sky130_fd_pr__cap_mim_m3_1", "", "is a A, not a sky130_fd_pr__cap_mim_m3_1"),
    (" W=3.74", "", "gives no w$"),
    (" L=3.74", "", "gives no l$"),
    (" W=3.74 L=3.74", "", "gives no w, l$"),
    ("T1 A", "T1 A VSS", "must have two plates, not 3 nets"),
    ("T1 A", "T1", "must have two plates, not 1 nets"),
    ("L=3.74", "L=3.74 m=2", "must be one unit, not m = 2$"),
    ("L=3.74", "L=3.74 m=0", "must be one unit, not m = 0$"),
])
def test_bad_line_fails(tmp_path, reader, old, new, message):
    name, read = READERS[reader]
    with pytest.raises(ValueError, match=f"^trial: {name} {message}"):
        read(read_line(tmp_path, f"{name} {LINE.replace(old, new)}"))


def test_garbled_line_fails(tmp_path):
    with pytest.raises(ValueError, match="not a number: 'three'"):
        read_line(tmp_path, f"XC1a_1 {LINE.replace('W=3.74', 'W=three')}")


def test_dummy_line_may_hold_many_units(tmp_path):
    dummy = read_line(tmp_path, "XDUMMY VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1 L=3.74 m=8")
    assert check_line("trial", dummy, single=False) == (1.0, 3.74, 8.0, "VSS", "VSS")
    with pytest.raises(ValueError, match="must be one unit, not m = 8"):
        check_line("trial", dummy)


def test_garbled_schematic_fails():
    with pytest.raises(ValueError, match="cannot read"):
        mimcap_specimen(draw.new_layout(), NAME, CASES / "garbled.spice")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        mimcap_specimen(draw.new_layout(), NAME, tmp_path / "none.spice")


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------


def test_every_port_is_on_its_metal(written):
    top = written.top_cell()
    found = labels(top)
    assert sorted(found) == sorted(PORTS)
    layers = {"T1": "met4", "X": "met4", "VSS": "met4", "A": "met2", "B": "met2", "F": "met2"}
    for port, places in found.items():
        assert [layer for layer, _, _ in places] == [layers[port]], port
        for layer, x, y in places:
            assert on_metal(top, layer, x, y), port


def test_bottom_plate_ports_reach_the_sides(written):
    top = written.top_cell()
    outline = top.dbbox()
    found = labels(top)
    lines = region(top, "met2")
    for port, side in (("A", outline.left), ("B", outline.right), ("F", outline.left)):
        _, _, y = found[port][0]
        probe = kdb.DBox(side - 0.001, y - 0.001, side + 0.001, y + 0.001).to_itype(written.dbu)
        assert not lines.interacting(kdb.Region(probe)).is_empty(), port


def test_twin_holds_no_diffusion(tmp_path):
    # the guard-ring list leaves mimcap_array out because of this
    layout = built(tmp_path, ["mimcap_array"])["mimcap_array"]
    top = layout.top_cell()
    for name in ("diff", "tap"):
        index = layout.find_layer(*LAYERS[name])
        assert index is None or top.begin_shapes_rec(index).at_end()
