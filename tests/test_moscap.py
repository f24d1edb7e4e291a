# ----------------------------------------------------------------------------
# test_moscap.py
# Split MOS-capacitor arrays: placement, ports, bad sizes
# ----------------------------------------------------------------------------

from fractions import Fraction
from pathlib import Path

import pytest

from coomcap import build, draw
from coomcap.moscap import GROUP_PROPERTY, Group, centroid, check_pattern, moscap_array
from coomcap.specimens import SPLIT_PATTERN, moscap_specimen
from coomcap.tech import GRID
from conftest import built, on_metal

ROOT = Path(__file__).resolve().parent.parent
SPECIMENS = ["moscap_nvt", "moscap_lvt"]
PORTS = ["T1", "X", "A", "B", "F", "VSS"]


def split_groups(first=5, second=5, feedback=10):
    return [Group("C1a", "A", "T1", "A", first), Group("C1b", "B", "T1", "B", second),
            Group("C2", "F", "X", "F", feedback)]


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return built(tmp_path_factory.mktemp("gds"), SPECIMENS)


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
    assert len(centres["C1a"]) == len(centres["C1b"]) == 5
    assert len(centres["C2"]) == 10


@pytest.mark.parametrize("name", SPECIMENS)
def test_centroids_coincide(written, name):
    centres = unit_centres(written[name])
    means = {}
    for group in ("C1a", "C1b", "C2"):
        points = centres[group]
        means[group] = (sum(p.x for p in points) / len(points), sum(p.y for p in points) / len(points))
    for group in ("C1b", "C2"):
        assert abs(means[group][0] - means["C1a"][0]) < GRID
        assert abs(means[group][1] - means["C1a"][1]) < GRID


def test_centroid_is_exact_on_a_hand_pattern():
    assert centroid(["AB", "BA"], "A") == (Fraction(1, 2), Fraction(1, 2))
    assert centroid(["AAB"], "A") == (Fraction(1, 2), Fraction(0))


def test_pattern_off_centre_fails():
    moved = ["AFB", *SPLIT_PATTERN[1:]]
    with pytest.raises(ValueError, match="centroid"):
        check_pattern(moved, split_groups())


def test_half_turn_maps_one_half_onto_the_other():
    swap = str.maketrans("AB", "BA")
    turned = [line[::-1].translate(swap) for line in reversed(SPLIT_PATTERN)]
    assert turned == SPLIT_PATTERN


def test_pattern_with_wrong_count_fails():
    with pytest.raises(ValueError, match="places"):
        check_pattern(SPLIT_PATTERN, split_groups(feedback=9))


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


def draw_array(model="nfet_03v3_nvt", w=4.5, l=0.9, groups=None):
    layout = draw.new_layout()
    return moscap_array(layout, "trial", model, w, l, 2, groups or split_groups(), SPLIT_PATTERN)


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


def test_unequal_halves_fail():
    with pytest.raises(ValueError, match="split halves differ"):
        draw_array(groups=split_groups(first=6, second=4))


def test_unequal_halves_in_schematic_write_nothing(tmp_path):
    text = (ROOT / "schematics" / "moscap_nvt.spice").read_text()
    text = text.replace("XC1b_5 B T1 B", "XC1a_6 A T1 A")
    schematic = tmp_path / "moscap_nvt.spice"
    schematic.write_text(text)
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
    text = (ROOT / "schematics" / "moscap_nvt.spice").read_text().replace("W=4.5", "W=5")
    schematic = tmp_path / "moscap_nvt.spice"
    schematic.write_text(text)
    wide = moscap_specimen(draw.new_layout(), "moscap_nvt", schematic)
    assert all(abs(unit.height() - 5.0) < GRID for unit in wide.units["C2"])


def test_dummy_count_must_match_schematic(tmp_path):
    text = (ROOT / "schematics" / "moscap_nvt.spice").read_text().replace("m=50", "m=48")
    schematic = tmp_path / "moscap_nvt.spice"
    schematic.write_text(text)
    with pytest.raises(ValueError, match="dummy fingers"):
        moscap_specimen(draw.new_layout(), "moscap_nvt", schematic)
