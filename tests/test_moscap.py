# ----------------------------------------------------------------------------
# test_moscap.py
# Split MOS-capacitor arrays: placement, wiring, density, bad inputs
# ----------------------------------------------------------------------------

from fractions import Fraction
from pathlib import Path

import klayout.db as kdb
import pytest

from coomcap import build
from coomcap.pdk import draw
from coomcap.pdk.schematic import Group
from coomcap.pdk.tech import GRID
from coomcap.primitives import mos
from coomcap.primitives.moscap import (GROUP_PROPERTY, SPLIT_PATTERN, TRACK_PITCH, centroid, check_half_turn,
                                       check_pattern, column_gates, half_turn, moscap_array, moscap_specimen,
                                       track_slots)
from conftest import built, edited, on_metal, plain, region, turned

ROOT = Path(__file__).resolve().parent.parent
SPECIMENS = ["moscap_nvt", "moscap_lvt"]
PORTS = ["T1", "X", "A", "B", "F", "VSS"]
SWAP = {"A": "B", "B": "A"}

# gate capacitance per area at the cv bench's middle point (1.30 V on the
# gate, 0.60 V on the S/D, tt), from bare devices of the unit sizes
GATE_FF_UM2 = {"moscap_nvt": 3.09, "moscap_lvt": 6.4}
DENSITY_TARGET = {"moscap_nvt": 1.2, "moscap_lvt": 1.56}


def split_groups(first=4, second=4, feedback=8):
    return [Group("C1a", "A", "T1", "A", first), Group("C1b", "B", "T1", "B", second),
            Group("C2", "F", "X", "F", feedback)]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return built(tmp_path_factory.mktemp("gds"), SPECIMENS)


@pytest.fixture(scope="module")
def drawn():
    return {name: moscap_specimen(draw.new_layout(), name) for name in SPECIMENS}


# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------


def unit_centres(layout):
    """Centres of the unit instances of each group, read back from GDS."""
    top = layout.top_cell()
    centres = {}
    for instance in top.each_inst():
        group = instance.property(GROUP_PROPERTY)
        centres.setdefault(group, []).append(instance.dbbox().center())
    return centres


@pytest.mark.parametrize("name", SPECIMENS)
def test_halves_have_equal_units(written, name):
    centres = unit_centres(written[name])
    assert len(centres["C1a"]) == len(centres["C1b"]) == 4
    assert len(centres["C2"]) == 8
    assert len(centres["dummy"]) == 8


@pytest.mark.parametrize("name", SPECIMENS)
def test_centroids_coincide(written, name):
    centres = unit_centres(written[name])
    means = {}
    for group in ("C1a", "C1b", "C2", "dummy"):
        points = centres[group]
        means[group] = (sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))
    for group in ("C1b", "C2", "dummy"):
        assert abs(means[group][0] - means["C1a"][0]) < GRID
        assert abs(means[group][1] - means["C1a"][1]) < GRID


def test_centroid_is_exact_on_a_hand_pattern():
    assert centroid(["AB", "BA"], "A") == (Fraction(1, 2), Fraction(1, 2))
    assert centroid(["AAB"], "A") == (Fraction(1, 2), Fraction(0))


def test_split_pattern_is_common_centroid():
    for letter in "ABF":
        assert centroid(SPLIT_PATTERN, letter) == (Fraction(3, 2), Fraction(3, 2))


def test_pattern_off_centre_fails():
    moved = ["FAFB", *SPLIT_PATTERN[1:]]
    with pytest.raises(ValueError, match="centroid"):
        check_pattern(moved, split_groups())


def test_half_turn_maps_one_half_onto_the_other():
    assert half_turn(SPLIT_PATTERN, SWAP) == SPLIT_PATTERN
    check_half_turn(SPLIT_PATTERN, split_groups(), (("C1a", "C1b"),))


def test_common_centroid_without_half_turn_fails():
    mirrored = ["AFFB", "AFFB", "BFFA", "BFFA"]
    check_pattern(mirrored, split_groups())
    with pytest.raises(ValueError, match="half turn"):
        check_half_turn(mirrored, split_groups(), (("C1a", "C1b"),))


def test_pattern_with_wrong_count_fails():
    with pytest.raises(ValueError, match="places"):
        check_pattern(SPLIT_PATTERN, split_groups(feedback=7))


def test_every_column_has_one_gate_net():
    assert column_gates(SPLIT_PATTERN, split_groups()) == ["T1", "X", "X", "T1"]
    with pytest.raises(ValueError, match="column 0 mixes"):
        column_gates(["AF", "FA"], split_groups(2, 0, 2))
    with pytest.raises(ValueError, match="column 1 mixes"):
        column_gates(["AF", "AA"], split_groups(3, 0, 1))


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------


def test_tracks_follow_the_unit_counts():
    assert track_slots(split_groups(), (("C1a", "C1b"),)) == ["A", "F", "F", "B"]
    assert track_slots(split_groups(2, 2, 2), (("C1a", "C1b"),)) == ["A", "F", "B"]
    assert track_slots(split_groups(2, 2, 6), (("C1a", "C1b"),)) == ["A", "F", "F", "F", "B"]


def test_two_odd_middle_nets_fail():
    groups = [*split_groups(2, 2, 2), Group("C3", "G", "X", "G", 2)]
    with pytest.raises(ValueError, match="middle track"):
        track_slots(groups, (("C1a", "C1b"),))


@pytest.mark.parametrize("name", SPECIMENS)
def test_live_tracks_lie_between_ground_tracks(drawn, name):
    assert drawn[name].tracks == ["VSS", "A", "F", "F", "B", "VSS"]


@pytest.mark.parametrize("name", SPECIMENS)
def test_half_turn_maps_the_wiring_of_a_onto_b(drawn, name):
    array = drawn[name]
    wiring = array.wiring
    assert turned(wiring["A"], array.centre) == plain(wiring["B"])
    assert turned(wiring["B"], array.centre) == plain(wiring["A"])
    for net in ("F", "T1", "X", "VSS"):
        assert turned(wiring[net], array.centre) == plain(wiring[net]), net


@pytest.mark.parametrize("name", SPECIMENS)
def test_half_turn_maps_the_units_of_a_onto_b(drawn, name):
    array = drawn[name]
    units = {group: [("diff", box) for box in boxes] for group, boxes in array.units.items()}
    assert turned(units["C1a"], array.centre) == plain(units["C1b"])
    assert turned(units["C2"], array.centre) == plain(units["C2"])


def test_a_changed_wire_breaks_the_half_turn(drawn):
    array = drawn["moscap_nvt"]
    layer, shape = array.wiring["A"][-1]
    moved = [*array.wiring["A"][:-1], (layer, shape.moved(GRID, 0) if isinstance(shape, kdb.DBox)
                                       else kdb.DPoint(shape.x + GRID, shape.y))]
    assert turned(moved, array.centre) != plain(array.wiring["B"])


def track_length(items):
    return sum(shape.width() for layer, shape in items if layer == "met2")


@pytest.mark.parametrize("name", SPECIMENS)
def test_track_and_bus_length_per_unit_is_equal(drawn, name):
    array = drawn[name]
    per_unit = {net: track_length(array.wiring[net]) / count
                for net, count in (("A", 4), ("B", 4), ("F", 8))}
    assert per_unit["A"] == pytest.approx(per_unit["F"]) == pytest.approx(per_unit["B"])
    buses = {net: sum(shape.height() for layer, shape in array.wiring[net] if layer == "met3")
             for net in ("A", "B", "F")}
    assert buses["A"] + buses["B"] == pytest.approx(buses["F"])


# ----------------------------------------------------------------------------
# Density
# ----------------------------------------------------------------------------


def live_gate_area(layout):
    """Gate area of the units, dummy fingers left out, in um2."""
    top = layout.top_cell()
    diffs = kdb.Region()
    for instance in top.each_inst():
        if instance.property(GROUP_PROPERTY) != "dummy":
            diffs.insert(instance.bbox())
    gates = region(top, "poly") & region(top, "diff") & diffs
    return gates.area() * layout.dbu ** 2


@pytest.mark.parametrize("name", SPECIMENS)
def test_gate_area_can_reach_the_density_target(written, name):
    layout = written[name]
    area = layout.top_cell().dbbox().width() * layout.top_cell().dbbox().height()
    assert live_gate_area(layout) * GATE_FF_UM2[name] / area > DENSITY_TARGET[name]


@pytest.mark.parametrize("name", SPECIMENS)
def test_dummies_are_one_finger_of_unit_size(drawn, name):
    array = drawn[name]
    unit = array.units["C2"][0]
    assert len(array.dummies) == 8
    for dummy in array.dummies:
        assert abs(dummy.height() - unit.height()) < GRID
        assert dummy.width() < unit.width() / 2


@pytest.mark.parametrize("name", SPECIMENS)
def test_no_live_gate_crosses_dummy_diffusion(written, name):
    top = written[name].top_cell()
    dummies, units = kdb.Region(), kdb.Region()
    for instance in top.each_inst():
        (dummies if instance.property(GROUP_PROPERTY) == "dummy" else units).insert(instance.bbox())
    dummy_gates = region(top, "poly") & region(top, "diff") & dummies
    assert dummy_gates.count() == 8
    dummy_poly = region(top, "poly").interacting(dummy_gates)
    assert dummy_poly.count() == 2
    assert dummy_poly.interacting(units).is_empty()


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("name", SPECIMENS)
def test_every_port_is_on_metal(written, name):
    layout = written[name]
    found = draw.labels(layout.top_cell())
    assert sorted(found) == sorted(PORTS)
    for port, places in found.items():
        for layer_name, x, y in places:
            assert layer_name.startswith("met"), port
            assert on_metal(layout.top_cell(), layer_name, x, y), port


# ----------------------------------------------------------------------------
# Bad parameters
# ----------------------------------------------------------------------------


def draw_array(model="nfet_03v3_nvt", w=2.75, l=0.9, groups=None, pattern=SPLIT_PATTERN):
    layout = draw.new_layout()
    return moscap_array(layout, "trial", model, w, l, 4, groups or split_groups(), pattern)


def test_unknown_flavour_fails():
    with pytest.raises(ValueError, match="unknown device flavour 'nokit'"):
        draw_array(model="nokit")


@pytest.mark.parametrize("l", [0.495, 0.91])
def test_length_outside_native_model_fails(l):
    with pytest.raises(ValueError, match="outside the model's range"):
        draw_array(l=l)


@pytest.mark.parametrize("l", [0.5, 0.905])
def test_length_at_native_model_edges_draws(l):
    assert draw_array(l=l).cell.dbbox().width() > 0


def test_width_under_least_fails():
    with pytest.raises(ValueError, match="under the least width"):
        draw_array(model="nfet_01v8_lvt", w=0.415, l=1.0)


def test_width_for_six_tracks():
    least = 2 * (2.5 * TRACK_PITCH + 0.075 + 0.085)
    assert draw_array(w=round(least, 3)).cell.dbbox().width() > 0
    with pytest.raises(ValueError, match="too narrow for 6 S/D tracks"):
        draw_array(w=round(least - GRID, 3))


def test_pmos_fails():
    with pytest.raises(ValueError, match="NMOS only"):
        draw_array(model="pfet_01v8", w=2.75, l=0.5)


def test_unequal_halves_fail():
    with pytest.raises(ValueError, match="split halves differ"):
        draw_array(groups=split_groups(first=5, second=3))


def test_two_gate_nets_apart_fail():
    pattern = ["AFBBFA", "BFAAFB"]
    with pytest.raises(ValueError, match="both lie apart"):
        draw_array(groups=split_groups(4, 4, 4), pattern=pattern)


def test_asymmetric_pattern_fails():
    with pytest.raises(ValueError, match="half turn"):
        draw_array(pattern=["AFFB", "AFFB", "BFFA", "BFFA"])


def test_unequal_halves_in_schematic_write_nothing(tmp_path):
    schematic = edited(tmp_path, "moscap_nvt", "XC1b_4 B T1 B", "XC1a_5 A T1 A")
    with pytest.raises(ValueError, match="split halves differ"):
        moscap_specimen(draw.new_layout(), "moscap_nvt", schematic)


def test_build_writes_nothing_on_error(tmp_path, monkeypatch):
    def broken(layout, name):
        raise ValueError("nokit: no such device")
    monkeypatch.setitem(build.SPECIMENS, "moscap_lvt", broken)
    with pytest.raises(ValueError):
        build.build(tmp_path, SPECIMENS)
    assert list(tmp_path.iterdir()) == []


def test_schematic_sizes_reach_the_layout(tmp_path):
    schematic = edited(tmp_path, "moscap_nvt", "W=2.75", "W=3")
    wide = moscap_specimen(draw.new_layout(), "moscap_nvt", schematic)
    assert all(abs(unit.height() - 3.0) < GRID for unit in wide.units["C2"])
    assert all(abs(unit.width() - mos.size(3.0, 0.9, 4)[0]) < GRID for unit in wide.units["C2"])


@pytest.mark.parametrize("old, new", [("m=8", "m=7"), ("m=8", "m=9")])
def test_dummy_count_must_match_schematic(tmp_path, old, new):
    schematic = edited(tmp_path, "moscap_nvt", old, new)
    with pytest.raises(ValueError, match="XDUMMY must be 8 fingers"):
        moscap_specimen(draw.new_layout(), "moscap_nvt", schematic)


def test_dummy_size_must_match_schematic(tmp_path):
    schematic = edited(tmp_path, "moscap_nvt", "W=2.75 L=0.9 m=8", "W=2.75 L=0.5 m=8")
    with pytest.raises(ValueError, match="XDUMMY must be"):
        moscap_specimen(draw.new_layout(), "moscap_nvt", schematic)


def test_missing_dummy_fails(tmp_path):
    text = (ROOT / "schematics" / "moscap_nvt.spice").read_text()
    schematic = tmp_path / "moscap_nvt.spice"
    schematic.write_text("\n".join(line for line in text.splitlines() if not line.startswith("XDUMMY")) + "\n")
    with pytest.raises(ValueError, match="lists no XDUMMY"):
        moscap_specimen(draw.new_layout(), "moscap_nvt", schematic)
