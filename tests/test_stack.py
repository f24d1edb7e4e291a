# ----------------------------------------------------------------------------
# test_stack.py
# Stacked MOS and MiM array: placement, wiring, ports, schematics
# ----------------------------------------------------------------------------

import re
import tomllib
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb
import pytest

from coomcap.pdk import draw
from coomcap.pdk.schematic import Group
from coomcap.pdk.tech import GRID, MIM, RULES
from coomcap.primitives import moscap, stack
from coomcap.primitives.mimcap import INSET
from coomcap.primitives.moscap import GROUP_PROPERTY, SPLIT_PATTERN, moscap_array, moscap_specimen
from coomcap.primitives.stack import (ISLAND_LONG, ISLAND_SHORT, MIM_MARK, MIM_PROPERTY, capm_places, check_over_own,
                                      clear_of, moscap_stack, stack_specimen)
from coomcap.specimens import SPECIMENS
from conftest import built, edited, on_metal, plain, region, turned

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "stack"
NAME = "moscap_stack_nvt"
PORTS = ["T1", "X", "A", "B", "F", "VSS"]
MIM_LINE = "XM2_8  X F sky130_fd_pr__cap_mim_m3_1 W=2.47 L=2.47\n"
HEADER = ".subckt moscap_stack_nvt T1 X A B F VSS"
DRAWN = ["poly", "diff", "tap", "licon", "li", "mcon", "met1", "via1", "met2", "via2", "met3", "via3", "met4", "capm"]


def split_groups(first=4, second=4, feedback=8):
    return [Group("C1a", "A", "T1", "A", first), Group("C1b", "B", "T1", "B", second),
            Group("C2", "F", "X", "F", feedback)]


def draw_stack(mim_w=2.47, mim_l=2.47, w=3.0, l=0.9):
    return moscap_stack(draw.new_layout(), "trial", "nfet_03v3_nvt", w, l, 2, split_groups(), SPLIT_PATTERN,
                        mim_w, mim_l)


@pytest.fixture(scope="module")
def drawn():
    return stack_specimen(draw.new_layout(), NAME)


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return built(tmp_path_factory.mktemp("gds"), [NAME])[NAME]


def instance_boxes(layout, layer):
    """Boxes of one layer in each unit instance, as {(group, mim): [box]}, read back from GDS."""
    top = layout.top_cell()
    found = {}
    for instance in top.each_inst():
        unit = layout.cell(instance.cell_index)
        shapes = region(unit, layer)
        if shapes.is_empty():
            continue
        box = instance.dcplx_trans * next(iter(shapes.each())).bbox().to_dtype(layout.dbu)
        key = (instance.property(GROUP_PROPERTY), instance.property(MIM_PROPERTY) == MIM_MARK)
        found.setdefault(key, []).append(box)
    return found


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------


def test_units_of_each_group(written):
    capms = instance_boxes(written, "capm")
    diffs = instance_boxes(written, "diff")
    assert {group: len(boxes) for (group, mim), boxes in capms.items() if mim} == {"C1a": 4, "C1b": 4, "C2": 8}
    assert {group: len(boxes) for (group, mim), boxes in diffs.items() if not mim} == \
        {"C1a": 4, "C1b": 4, "C2": 8, "dummy": 8}


def test_mim_units_share_one_centre(written):
    capms = instance_boxes(written, "capm")
    centres = {}
    for group in ("C1a", "C1b", "C2"):
        points = [box.center() for box in capms[(group, True)]]
        centres[group] = (sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))
    for group in ("C1b", "C2"):
        assert centres[group] == pytest.approx(centres["C1a"], abs=GRID)


def test_each_mim_unit_lies_over_its_own_group(written):
    capms = instance_boxes(written, "capm")
    diffs = instance_boxes(written, "diff")
    for group in ("C1a", "C1b", "C2"):
        for capm in capms[(group, True)]:
            over = {name for (name, mim), boxes in diffs.items() if not mim and name != "dummy"
                    for box in boxes if capm.overlaps(box)}
            assert over == {group}


def test_mim_unit_over_another_group_fails(drawn):
    places = dict(drawn.places)
    groups = split_groups()
    check_over_own(places, SPLIT_PATTERN, groups, drawn.array.units)
    shifted = places[(0, 0)].moved(2.0, 0)
    with pytest.raises(ValueError, match="row 0, column 0 lies over a MOS unit of C2"):
        check_over_own({**places, (0, 0): shifted}, SPLIT_PATTERN, groups, drawn.array.units)
    away = places[(0, 0)].moved(-3.0, 0)
    with pytest.raises(ValueError, match="not over a MOS unit of C1a"):
        check_over_own({**places, (0, 0): away}, SPLIT_PATTERN, groups, drawn.array.units)


def test_columns_stack_with_the_gap_of_their_nets(drawn):
    places = drawn.places
    assert places[(1, 0)].bottom - places[(2, 0)].top == pytest.approx(MIM.capm_space)
    assert places[(0, 0)].bottom - places[(1, 0)].top == pytest.approx(2 * MIM.capm_met3_enc + MIM.plate_space)
    assert places[(0, 1)].bottom - places[(1, 1)].top == pytest.approx(MIM.capm_space)
    assert places[(0, 1)].left - places[(0, 0)].right == pytest.approx(2 * MIM.capm_met3_enc + MIM.plate_space)
    assert places[(0, 2)].left - places[(0, 1)].right == pytest.approx(MIM.capm_space)


def test_placement_is_common_centroid():
    places = capm_places(SPLIT_PATTERN, split_groups(), 2.0, 2.0, kdb.DPoint(0, 0))
    for letter in "ABF":
        boxes = [places[(row, column)] for row, line in enumerate(SPLIT_PATTERN)
                 for column, mark in enumerate(line) if mark == letter]
        assert sum(Fraction(round(box.center().x * 1000)) for box in boxes) == 0
        assert sum(Fraction(round(box.center().y * 1000)) for box in boxes) == 0


# ----------------------------------------------------------------------------
# Half turn
# ----------------------------------------------------------------------------


def wiring(result):
    nets = {}
    for source in (result.array.wiring, result.wiring):
        for net, items in source.items():
            nets.setdefault(net, []).extend(items)
    return nets


def test_half_turn_maps_the_stacked_wiring_of_a_onto_b(drawn):
    nets = wiring(drawn)
    assert turned(nets["A"], drawn.centre) == plain(nets["B"])
    assert turned(nets["B"], drawn.centre) == plain(nets["A"])
    for net in ("F", "T1", "X", "VSS"):
        assert turned(nets[net], drawn.centre) == plain(nets[net]), net
    assert any(layer == "met3" for layer, _ in drawn.wiring["A"])
    assert any(layer == "met4" for layer, _ in drawn.wiring["T1"])


def test_a_moved_plate_breaks_the_half_turn(drawn):
    items = list(wiring(drawn)["A"])
    index = next(number for number, (layer, _) in enumerate(items) if layer == "met3")
    items[index] = ("met3", items[index][1].moved(0, GRID))
    assert turned(items, drawn.centre) != plain(wiring(drawn)["B"])


def test_half_turn_maps_the_drawn_cell_onto_itself(written):
    top = written.top_cell()
    outline = top.bbox()
    turn = kdb.Trans(2, False, outline.left + outline.right, outline.bottom + outline.top)
    for name in DRAWN:
        shapes = region(top, name)
        assert not shapes.is_empty(), name
        assert (shapes.transformed(turn) ^ shapes).is_empty(), name


def test_half_turn_maps_the_mim_units_of_a_onto_b(drawn):
    units = {group: [("capm", box) for box in boxes] for group, boxes in drawn.mim.items()}
    assert turned(units["C1a"], drawn.centre) == plain(units["C1b"])
    assert turned(units["C2"], drawn.centre) == plain(units["C2"])


# ----------------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------------


def test_clearance_at_and_just_under_the_capm_space():
    capm = kdb.DBox(0, 0, 2, 2)
    space = MIM.capm_plate_space
    assert clear_of(kdb.DBox(2 + space, 0, 3 + space, 1), [capm], space)
    assert not clear_of(kdb.DBox(2 + space - GRID, 0, 3 + space, 1), [capm], space)
    assert clear_of(kdb.DBox(0, -1 - space, 1, -space), [capm], space)
    assert not clear_of(kdb.DBox(0, -1 - space, 1, -space + GRID), [capm], space)


def test_islands_keep_the_capm_space(drawn):
    capms = list(drawn.places.values())
    assert len(drawn.islands) == 4
    for island in drawn.islands.values():
        assert sorted((round(island.width(), 3), round(island.height(), 3))) == [ISLAND_SHORT, ISLAND_LONG]
        assert island.width() * island.height() >= RULES.met3_area
        assert clear_of(island, capms, MIM.capm_plate_space)


@pytest.mark.parametrize("mim_w, mim_l, message", [
    (2.48, 2.47, "island of T1"),
    (2.47, 2.48, "island of X"),
])
def test_unit_just_too_large_for_the_islands_fails(mim_w, mim_l, message):
    with pytest.raises(ValueError, match=message):
        draw_stack(mim_w, mim_l)


def test_unit_under_least_width_and_off_step_fail():
    with pytest.raises(ValueError, match="least capm width"):
        draw_stack(0.99, 0.99)
    with pytest.raises(ValueError, match="whole steps of 10 nm"):
        draw_stack(2.465, 2.465)


def test_metal_keeps_its_space(written):
    top = written.top_cell()
    for name, space in (("met1", RULES.met1_space), ("met2", RULES.met2_space), ("met3", RULES.met3_space),
                        ("met4", MIM.met4_width)):
        assert region(top, name).space_check(int(round(space / written.dbu))).count() == 0, name


def test_riser_needs_the_end_room(monkeypatch):
    monkeypatch.setattr(moscap, "END_ROOM", moscap.END_ROOM - GRID)
    result = draw_stack()
    assert region(result.cell, "met1").space_check(int(round(RULES.met1_space / 0.001))).count() > 0


def test_via2_clear_of_capm_and_on_plates(written):
    top = written.top_cell()
    capm, via2, met3 = region(top, "capm"), region(top, "via2"), region(top, "met3")
    reach = int(round(MIM.capm_via2_space / written.dbu))
    assert (capm.sized(reach) & via2).is_empty()
    assert (via2 - met3).is_empty()


def test_bottom_plates_keep_the_plate_space_from_other_capm(drawn):
    for net, plates in drawn.plates.items():
        others = [box for group, boxes in drawn.mim.items() for box in boxes
                  if {"C1a": "A", "C1b": "B", "C2": "F"}[group] != net]
        for plate in plates:
            assert clear_of(plate, others, MIM.capm_plate_space), net


def test_top_plates_reach_every_capm(drawn):
    met4 = kdb.Region()
    for net in ("T1", "X"):
        for layer, shape in drawn.wiring[net]:
            if layer == "met4":
                met4.insert(shape.to_itype(0.001))
    for boxes in drawn.mim.values():
        for box in boxes:
            inner = kdb.Region(kdb.DBox(box.left + INSET, box.bottom + INSET,
                                        box.right - INSET, box.top - INSET).to_itype(0.001))
            assert (inner - met4).is_empty()


# ----------------------------------------------------------------------------
# MOS option
# ----------------------------------------------------------------------------


def test_stacked_mos_array_leaves_met3_free():
    layout = draw.new_layout()
    flat = moscap_array(layout, "plain", "nfet_03v3_nvt", 3.0, 0.9, 2, split_groups(), SPLIT_PATTERN)
    stacked = moscap_array(layout, "stacked", "nfet_03v3_nvt", 3.0, 0.9, 2, split_groups(), SPLIT_PATTERN,
                           stacked=True)
    assert not region(flat.cell, "met3").is_empty()
    assert region(stacked.cell, "met3").is_empty() and region(stacked.cell, "via2").is_empty()
    assert not flat.risers and sorted(stacked.risers) == [("X", "bottom"), ("X", "top")]
    assert stacked.ring.outer.height() - flat.ring.outer.height() == pytest.approx(2 * moscap.END_ROOM)
    assert stacked.ring.outer.width() == pytest.approx(flat.ring.outer.width())


def test_plain_specimen_keeps_its_size():
    array = moscap_specimen(draw.new_layout(), "moscap_nvt")
    box = array.cell.dbbox()
    assert (round(box.width(), 3), round(box.height(), 3)) == (26.67, 14.27)
    assert not array.risers


@pytest.mark.parametrize("l, fails", [(0.505, True), (0.51, False)])
def test_stacked_bus_needs_room_between_strips(l, fails):
    def draw_array():
        return moscap_array(draw.new_layout(), "trial", "nfet_03v3_nvt", 3.0, l, 2, split_groups(),
                            SPLIT_PATTERN, stacked=True)
    if fails:
        with pytest.raises(ValueError, match="no room for a met1 bus"):
            draw_array()
    else:
        assert draw_array().cell.dbbox().width() > 0


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------


def test_every_port_is_on_metal(written):
    top = written.top_cell()
    found = draw.labels(top)
    assert sorted(found) == sorted(PORTS)
    layers = {"T1": "met2", "X": "met1", "A": "met1", "B": "met1", "F": "met1", "VSS": "met1"}
    for port, places in found.items():
        assert [layer for layer, _, _ in places] == [layers[port]], port
        for layer, x, y in places:
            assert on_metal(top, layer, x, y), port


# ----------------------------------------------------------------------------
# Schematics
# ----------------------------------------------------------------------------


def test_sizes_come_from_the_schematic(drawn):
    units = drawn.array.units["C2"]
    assert all(round(box.height(), 3) == 3.0 for box in units)
    assert all(round(box.width(), 3) == round(2 * 0.9 + 3 * 0.29, 3) for box in units)
    assert all((round(box.width(), 3), round(box.height(), 3)) == (2.47, 2.47) for box in drawn.mim["C2"])


def test_edited_sizes_reach_the_layout(tmp_path):
    schematic = edited(tmp_path, NAME, "W=3.0", "W=3.1")
    wide = stack_specimen(draw.new_layout(), NAME, schematic)
    assert all(round(box.height(), 3) == 3.1 for box in wide.array.units["C1a"])
    schematic = edited(tmp_path, NAME, "W=2.47 L=2.47", "W=2.4 L=2.3")
    small = stack_specimen(draw.new_layout(), NAME, schematic)
    assert all((round(box.width(), 3), round(box.height(), 3)) == (2.4, 2.3) for box in small.mim["C1b"])


@pytest.mark.parametrize("old, new, message", [
    ("XM1b_4 T1 B", "XM1a_5 T1 A", "split halves differ"),
    ("XC1b_4 B T1 B", "XC1a_5 A T1 A", "split halves differ"),
    ("XM1a_2 T1 A", "XM1a_2 A T1", "one top and one bottom plate net"),
    (" X F sky130_fd_pr__cap_mim", " F X sky130_fd_pr__cap_mim", "join F and X, but its MOS units join X and F"),
    (MIM_LINE, "", "C2 has 8 MOS units but 7 MiM units"),
    # an XM line of another model is still taken as a MiM unit
    (MIM_LINE, MIM_LINE.replace("m3_1", "m3_2"), "XM2_8 is a sky130_fd_pr__cap_mim_m3_2, not a"),
    (MIM_LINE, MIM_LINE.replace("W=2.47", "W=2.46"), "every MiM unit must have one size"),
    (MIM_LINE, MIM_LINE.replace("XM2_8", "XM3_1"), "XM3_1 belongs to no MiM group"),
    ("W=3.0 L=0.9 m=8", "W=3.0 L=0.9 m=7", "XDUMMY must be 8 fingers"),
    (HEADER, HEADER.replace(" VSS", ""), "ports must be"),
])
def test_bad_schematic_fails(tmp_path, old, new, message):
    schematic = edited(tmp_path, NAME, old, new)
    with pytest.raises(ValueError, match=message):
        stack_specimen(draw.new_layout(), NAME, schematic)


def test_schematic_without_mim_units_fails(tmp_path):
    text = (ROOT / "schematics" / f"{NAME}.spice").read_text()
    schematic = tmp_path / f"{NAME}.spice"
    schematic.write_text("".join(line for line in text.splitlines(True) if not line.startswith("XM")))
    with pytest.raises(ValueError, match="lists no MiM units"):
        stack_specimen(draw.new_layout(), NAME, schematic)


def test_garbled_and_missing_schematics_fail(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        stack_specimen(draw.new_layout(), NAME, CASES / "garbled.spice")
    with pytest.raises(FileNotFoundError):
        stack_specimen(draw.new_layout(), NAME, tmp_path / "none.spice")


# ----------------------------------------------------------------------------
# Registration and bench
# ----------------------------------------------------------------------------


def test_specimen_is_registered_built_and_signed_off():
    assert SPECIMENS[NAME] is stack_specimen
    makefile = (ROOT / "Makefile").read_text()
    assert NAME in re.search(r"^SPECIMENS\s*:=\s*(.*)$", makefile, re.MULTILINE).group(1).split()
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    assert NAME in config["library"]["cells"]
    rings = [line.split() for line in (ROOT / "signoff" / "guard_rings.txt").read_text().splitlines()
             if line.strip() and not line.startswith("#")]
    assert [NAME, "ndiff", "p", "VSS"] in rings


def test_cv_bench_reads_both_gate_lines_of_each_stacked_group():
    deck = (ROOT / "benches" / "cv.sp").read_text()
    instances = re.findall(rf"^(xs_\w)\s+(\S+)\s+(\S+)\s+.*{NAME}$", deck, re.MULTILINE)
    assert [name for name, _, _ in instances] == ["xs_a", "xs_b", "xs_f"]
    for _, first, second in instances:
        for net in (first, second):
            assert re.search(rf"^v\w+\s+{net}\s+g13\s+dc 0$", deck, re.MULTILINE), net
    for group in ("a", "b", "f"):
        assert re.search(rf"i\(vms_{group}\) \+ i\(vus_{group}\)", deck)
    assert "echo cvpoint stack   $vp $&c1a_s $&c1b_s $&c2_s" in deck
