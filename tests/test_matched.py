# ----------------------------------------------------------------------------
# test_matched.py
# Common-centroid pair and current mirrors
# ----------------------------------------------------------------------------

import pytest

from coomcap.checks.connect import Connectivity
from coomcap.pdk import draw
from coomcap.pdk.tech import GRID
from coomcap.primitives.matched import (centred_pattern, check_centroid, current_mirror, diff_pair, mirror_specimen,
                                        pair_specimen)
from conftest import built, edited, on_metal, region

SPECIMENS = {
    "diffpair_cc": ["D1", "D2", "G1", "G2", "S", "VSS"],
    "mirror_n":    ["IN", "OUT", "VSS"],
    "mirror_p":    ["IN", "OUT", "VDD"],
}


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return built(tmp_path_factory.mktemp("gds"), list(SPECIMENS))


def gates(layout):
    """Every gate of a cell as (gate net, left S/D net, right S/D net, box in um)."""
    cell = layout.top_cell()
    nets = Connectivity(layout, cell)
    found = []
    for polygon in (region(cell, "poly") & region(cell, "diff")).each():
        shape = polygon.bbox().to_dtype(layout.dbu)
        middle = shape.center().y
        found.append((nets.net_at("poly", shape.center().x, middle),
                      nets.net_at("sd", shape.left - 0.05, middle),
                      nets.net_at("sd", shape.right + 0.05, middle),
                      shape))
    return found


def centre(boxes):
    """Area-weighted centre of a set of boxes."""
    area = sum(shape.area() for shape in boxes)
    return (sum(shape.center().x * shape.area() for shape in boxes) / area,
            sum(shape.center().y * shape.area() for shape in boxes) / area)


# ----------------------------------------------------------------------------
# Patterns
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("pattern", ["ABBA", "BAAB", "ABBAABBA", "aaRaa"])
def test_centred_patterns_pass(pattern):
    check_centroid(pattern)


@pytest.mark.parametrize("pattern", ["AABB", "ABAB", "AAB", "aRaaa"])
def test_off_centre_patterns_fail(pattern):
    with pytest.raises(ValueError, match="centred on unit"):
        check_centroid(pattern)


@pytest.mark.parametrize("counts, pattern", [
    ({"R": 1, "a": 4}, "aaRaa"),
    ({"R": 1, "a": 2}, "aRa"),
    ({"R": 2, "a": 4}, "aRaaRa"),
])
def test_centred_pattern_by_hand(counts, pattern):
    assert centred_pattern(counts) == pattern


def test_two_odd_counts_have_no_centred_row():
    with pytest.raises(ValueError, match="more than one odd count"):
        centred_pattern({"R": 1, "a": 3})


# ----------------------------------------------------------------------------
# Drawn devices
# ----------------------------------------------------------------------------


def test_pair_devices_share_one_centroid(written):
    found = gates(written["diffpair_cc"])
    first = [shape for net, _, _, shape in found if net == "G1"]
    second = [shape for net, _, _, shape in found if net == "G2"]
    assert len(first) == len(second) == 4
    (x1, y1), (x2, y2) = centre(first), centre(second)
    assert abs(x1 - x2) < GRID and abs(y1 - y2) < GRID


def test_pair_drains_and_dummies(written):
    found = gates(written["diffpair_cc"])
    for net, left, right, _ in found:
        drain = {"G1": "D1", "G2": "D2", "S": "S"}[net]
        assert sorted((left, right)) == sorted((drain, "S")), net
    assert sum(1 for net, *_ in found if net == "S") == 2


@pytest.mark.parametrize("name, source, ratio", [("mirror_n", "VSS", 4), ("mirror_p", "VDD", 2)])
def test_mirror_outputs_have_the_ratio(written, name, source, ratio):
    widths = {}
    for net, left, right, shape in gates(written[name]):
        if net == source:
            assert left == right == source
            continue
        assert net == "IN"
        drain = left if right == source else right
        widths[drain] = widths.get(drain, 0.0) + shape.height()
    assert sorted(widths) == ["IN", "OUT"]
    assert widths["OUT"] / widths["IN"] == pytest.approx(ratio, abs=1e-6)


@pytest.mark.parametrize("name", SPECIMENS)
def test_every_port_is_on_metal(written, name):
    cell = written[name].top_cell()
    found = draw.labels(cell)
    assert sorted(found) == SPECIMENS[name]
    for port, places in found.items():
        for layer_name, x, y in places:
            assert on_metal(cell, layer_name, x, y), port


def test_pmos_mirror_sits_in_its_well(written):
    cell = written["mirror_p"].top_cell()
    assert (region(cell, "diff") - region(cell, "nwell")).is_empty()
    assert not region(cell, "nsdm").is_empty()


# ----------------------------------------------------------------------------
# Bad parameters
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("model, w, l, fingers, message", [
    ("nokit",         2.0, 0.5,  2, "unknown device flavour 'nokit'"),
    ("nfet_01v8_lvt", 2.0, 0.5,  3, "even count of fingers"),
    ("nfet_01v8_lvt", 1.0, 0.5,  2, "too narrow for 3 S/D tracks"),
    ("pfet_01v8_lvt", 2.0, 0.3,  2, "outside the model's range"),
])
def test_bad_pair_sizes_fail(model, w, l, fingers, message):
    with pytest.raises(ValueError, match=message):
        diff_pair(draw.new_layout(), "trial", model, w, l, fingers)


def test_off_centre_pair_fails():
    with pytest.raises(ValueError, match="centred on unit"):
        diff_pair(draw.new_layout(), "trial", "nfet_01v8_lvt", 2.0, 0.5, 2, pattern="AABB")


def test_mirror_ratio_must_give_whole_units():
    with pytest.raises(ValueError, match="whole count of units"):
        current_mirror(draw.new_layout(), "trial", "nfet_01v8_lvt", 2.0, 1.0, 2, 1, [1.5])


def test_pair_halves_of_unequal_size_fail(tmp_path):
    path = edited(tmp_path, "diffpair_cc", "XM2    D2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt W=2 ",
                          "XM2    D2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt W=2.5 ")
    with pytest.raises(ValueError, match="one size"):
        pair_specimen(draw.new_layout(), "diffpair_cc", path)


def test_pair_dummies_must_match_the_drawing(tmp_path):
    path = edited(tmp_path, "diffpair_cc", "W=2 L=0.5 m=2", "W=2 L=0.5 m=4")
    with pytest.raises(ValueError, match="XDUMMY"):
        pair_specimen(draw.new_layout(), "diffpair_cc", path)


def test_mirror_schematic_sizes_reach_the_layout(tmp_path):
    path = edited(tmp_path, "mirror_n", "XOUT   OUT IN  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 m=8",
                          "XOUT   OUT IN  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 m=12")
    layout = draw.new_layout()
    mirror = mirror_specimen(layout, "mirror_n", path)
    assert [letter for letter, _ in mirror.row.gates].count("a") == 12


def test_mirror_with_unequal_lengths_fails(tmp_path):
    path = edited(tmp_path, "mirror_p", "XOUT   OUT IN  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 ",
                          "XOUT   OUT IN  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=2 ")
    with pytest.raises(ValueError, match="share flavour"):
        mirror_specimen(draw.new_layout(), "mirror_p", path)


def test_thick_oxide_row_covers_its_ring():
    layout = draw.new_layout()
    pair = diff_pair(layout, "trial", "nfet_03v3_nvt", 2.0, 0.5, 2)
    assert not region(pair.cell, "tap").is_empty()
    assert (region(pair.cell, "tap") - region(pair.cell, "hvi")).is_empty()
    assert (region(pair.cell, "diff") - region(pair.cell, "lvtn")).is_empty()
