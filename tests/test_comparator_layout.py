# ----------------------------------------------------------------------------
# test_comparator_layout.py
# Comparator pair layout, its sizes and its ports
# ----------------------------------------------------------------------------

import re
from functools import partial

import pytest

from coomcap.blocks.bands import RISER_PITCH
from coomcap.blocks.comparator import NETS, PORTS, comparator_specimen, twin
from coomcap.checks.connect import Connectivity
from coomcap.pdk import draw
from coomcap.pdk.tech import GRID
import conftest
from conftest import built, labelled_once_on_metal, region, value_of, with_value

NAME = "comparator_pair"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return built(tmp_path_factory.mktemp("gds"), [NAME])[NAME]


@pytest.fixture(scope="module")
def drawn():
    return comparator_specimen(draw.new_layout(), NAME)


line_of   = partial(conftest.line_of, NAME)
rewritten = partial(conftest.rewritten, NAME)


def resized(instances, key, value):
    edits = []
    for instance in instances:
        old = line_of(instance)
        edits.append((old, with_value(old, key, value)))
    return edits


def fails(path, message):
    with pytest.raises(ValueError, match=message):
        comparator_specimen(draw.new_layout(), NAME, path)


def pair_band(comparators, side="L"):
    (band,) = [band for band in comparators.bands if band.name.endswith(f"_pair_{side}")]
    return band


def gate_width(comparators, instance):
    """Summed drawn gate width of one instance over every row."""
    total = 0.0
    for band in comparators.bands:
        for part, row in zip(band.parts, band.rows):
            for letter, name in part.devices.items():
                if name == instance:
                    total += sum(shape.height() for mark, shape in row.gates if mark == letter)
    return total


# ----------------------------------------------------------------------------
# Sizes from the schematic
# ----------------------------------------------------------------------------


def test_drawn_width_of_each_device_is_its_schematic_width(drawn):
    assert sorted(drawn.sizes) == sorted(NETS)
    for instance, (_, w, _, count) in drawn.sizes.items():
        assert gate_width(drawn, instance) == pytest.approx(w * count), instance


def test_changed_width_reaches_the_layout(tmp_path):
    width = value_of(line_of("XL_M3"), "W") + 0.5
    edits = resized(["XL_M3", "XH_M3", "XD_L_latch_on", "XD_H_latch_on"], "W", f"{width:g}")
    comparators = comparator_specimen(draw.new_layout(), NAME, rewritten(tmp_path, *edits))
    assert comparators.sizes["XH_M3"][1] == width
    assert gate_width(comparators, "XH_M3") == pytest.approx(width * comparators.sizes["XH_M3"][3])


def test_changed_pair_count_reaches_the_layout(tmp_path):
    count = int(value_of(line_of("XL_A1"), "m")) * 2
    edits = [(line_of(name), with_value(with_value(line_of(name), "m", str(count)), "L", "0.4"))
             for name in ("XL_A1", "XL_A2", "XH_A1", "XH_A2")]
    edits += resized(["XD_L_pair", "XD_H_pair"], "L", "0.4")
    comparators = comparator_specimen(draw.new_layout(), NAME, rewritten(tmp_path, *edits))
    assert pair_band(comparators).parts[0].pattern == "ABBA" * (count // 4)
    assert pair_band(comparators).parts[0].model == "pfet_01v8_lvt"


@pytest.mark.parametrize("length, passes", [("0.35", True), ("0.345", False)])
def test_pfet_lvt_length_limit(tmp_path, length, passes):
    edits = resized(["XL_M15", "XL_M16", "XH_M15", "XH_M16"], "L", length)
    edits = [(old, new.replace("pfet_01v8 ", "pfet_01v8_lvt ")) for old, new in edits]
    path = rewritten(tmp_path, *edits)
    if passes:
        with pytest.raises(ValueError, match="XD_L_hold_p must read"):
            comparator_specimen(draw.new_layout(), NAME, path)
    else:
        fails(path, "outside the model's range")


@pytest.mark.parametrize("first, second", [("XL_M5", "XH_M5"), ("XH_M5", "XL_M5")])
def test_comparators_of_unequal_size_fail(tmp_path, first, second):
    (edit,) = resized([first], "W", f"{value_of(line_of(first), 'W') + 0.5:g}")
    fails(rewritten(tmp_path, edit), "XL_M5 and XH_M5 must have one size")


@pytest.mark.parametrize("instance, first", [("XL_M1", "XL_M1"), ("XL_M2", "XL_M1"), ("XL_A1", "XL_A1"),
                                             ("XL_A2", "XL_A1"), ("XL_A3", "XL_A3"), ("XL_A4", "XL_A3")])
def test_unequal_pair_fails(tmp_path, instance, first):
    other = instance.replace("XL", "XH")
    edits = resized([instance, other], "L", f"{value_of(line_of(instance), 'L') + 0.2:g}")
    fails(rewritten(tmp_path, *edits), f"{first} and XL_{first[3:-1]}{int(first[-1]) + 1} must have one size")


@pytest.mark.parametrize("instances, message", [
    (["XB1"], "XB0 and XB1 must share flavour, W and L"),
    (["XB2"], "XL_A0 and XB2 must share flavour, W and L"),
    (["XL_A0", "XH_A0"], "XL_A0 and XB2 must share flavour, W and L"),
])
def test_unequal_mirror_fails(tmp_path, instances, message):
    edits = resized(instances, "L", f"{value_of(line_of(instances[0]), 'L') + 0.2:g}")
    fails(rewritten(tmp_path, *edits), message)


def test_mirror_of_other_counts_is_drawn(tmp_path):
    edits = resized(["XB1"], "m", "4")
    comparators = comparator_specimen(draw.new_layout(), NAME, rewritten(tmp_path, *edits))
    assert gate_width(comparators, "XB1") == pytest.approx(4 * value_of(line_of("XB1"), "W"))


def test_row_of_unequal_lengths_fails(tmp_path):
    edits = resized(["XL_M7", "XH_M7"], "L", "0.5")
    fails(rewritten(tmp_path, *edits), "precharge row's devices")


@pytest.mark.parametrize("names", [("XL_M3", "XH_M3"), ("XL_M1", "XH_M1")])
def test_standard_threshold_in_the_latch_fails(tmp_path, names):
    edits = [(line_of(name), line_of(name).replace("nfet_01v8_lvt", "nfet_01v8 ")) for name in names]
    fails(rewritten(tmp_path, *edits), f"{names[0]} must be a low-threshold device")


@pytest.mark.parametrize("names", [("XB2", "XL_A0", "XH_A0"), ("XL_A1", "XL_A2", "XH_A1", "XH_A2")])
def test_standard_threshold_in_the_preamplifier_fails(tmp_path, names):
    edits = [(line_of(name), line_of(name).replace("pfet_01v8_lvt", "pfet_01v8 ")) for name in names]
    fails(rewritten(tmp_path, *edits), "must be a low-threshold device")


def test_loads_and_bias_may_have_either_threshold(drawn, tmp_path):
    assert {drawn.sizes[name][0] for name in ("XL_A3", "XL_A4", "XB0", "XB1")} == {"nfet_01v8"}
    names = ["XL_A3", "XL_A4", "XH_A3", "XH_A4"]
    edits = [(line_of(name), line_of(name).replace("nfet_01v8 ", "nfet_01v8_lvt")) for name in names]
    comparators = comparator_specimen(draw.new_layout(), NAME, rewritten(tmp_path, *edits))
    assert comparators.sizes["XH_A4"][0] == "nfet_01v8_lvt"


def test_odd_count_fails(tmp_path):
    edits = resized(["XL_M0", "XH_M0"], "m", "3")
    fails(rewritten(tmp_path, *edits), "m = 3 is not a whole count")


def test_narrow_row_fails(tmp_path):
    edits = resized(["XL_M7", "XL_M8", "XL_M9", "XL_M10", "XH_M7", "XH_M8", "XH_M9", "XH_M10"], "W", "1.5")
    fails(rewritten(tmp_path, *edits), "too narrow for the row's 5 S/D tracks")


@pytest.mark.parametrize("instance", ["XH_M14", "XB1", "XL_A3"])
def test_missing_instance_fails(tmp_path, instance):
    fails(rewritten(tmp_path, (line_of(instance) + "\n", "")), f"no instance {instance}")


@pytest.mark.parametrize("instance, old, new", [("XH_A2", " VCH ", " VCL "), ("XH_M2", " H_AN ", " H_AP "),
                                                ("XB1", " IBIAS ", " BP ")])
def test_rewired_instance_fails(tmp_path, instance, old, new):
    line = line_of(instance)
    assert old in line
    fails(rewritten(tmp_path, (line, line.replace(old, new, 1))), f"{instance} is wired")


@pytest.mark.parametrize("instance", ["XL_M0", "XB2", "XL_A3"])
def test_garbled_size_fails(tmp_path, instance):
    fails(rewritten(tmp_path, (line_of(instance), with_value(line_of(instance), "W", "wide"))), "not a number")


def test_wrong_ports_fail(tmp_path):
    fails(rewritten(tmp_path, (f".subckt {NAME} VIN VCL VCH", f".subckt {NAME} VIN VCH VCL")), "ports must be")


def test_stale_dummy_fails_and_the_line_it_names_passes(tmp_path):
    width = 2 * value_of(line_of("XL_A1"), "W")
    edits = resized(["XL_A1", "XL_A2", "XH_A1", "XH_A2"], "W", f"{width:g}")
    with pytest.raises(ValueError, match="XD_L_pair must read") as failure:
        comparator_specimen(draw.new_layout(), NAME, rewritten(tmp_path, *edits))
    wanted = re.search(r"must read '([^']+)'", str(failure.value)).group(1)
    assert value_of(wanted, "W") == width
    fixed = [(line_of(name), with_value(line_of(name), "W", f"{width:g}")) for name in ("XD_L_pair", "XD_H_pair")]
    comparators = comparator_specimen(draw.new_layout(), NAME, rewritten(tmp_path, *edits, *fixed))
    assert pair_band(comparators, "H").parts[0].w == width


@pytest.mark.parametrize("edit, message", [
    (lambda: (line_of("XD_H_tail") + "\n", ""), "lacks the drawn dummy 'XD_H_tail VSS VSS VSS VSS"),
    (lambda: ("\n.ends", "\nXD_EXTRA VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 m=1\n.ends"),
     "XD_EXTRA of the schematic"),
    (lambda: ("\n.ends", "\nXL_M17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 m=2\n.ends"), "XL_M17 is neither"),
])
def test_schematic_dummies_must_be_the_drawn_ones(tmp_path, edit, message):
    fails(rewritten(tmp_path, edit()), message)


def test_pair_too_wide_for_the_column_fails(tmp_path):
    edits = resized(["XL_A1", "XL_A2", "XH_A1", "XH_A2"], "m", "16")
    fails(rewritten(tmp_path, *edits), "over the column's 40 um")


def test_latch_pair_shares_one_row(drawn):
    for side in ("L", "H"):
        (part,) = [part for band in drawn.bands for part in band.parts if f"X{side}_M1" in part.devices.values()]
        assert sorted(part.devices.values()) == [f"X{side}_M1", f"X{side}_M2"]


@pytest.mark.parametrize("width, passes", [("1.4", True), ("1.3", False)])
def test_latch_pair_width_limit(tmp_path, width, passes):
    edits = resized(["XL_M1", "XL_M2", "XH_M1", "XH_M2"], "W", width)
    path = rewritten(tmp_path, *edits)
    if passes:
        assert comparator_specimen(draw.new_layout(), NAME, path).sizes["XL_M1"][1] == 1.4
    else:
        fails(path, "too narrow for the row's 3 S/D tracks")


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        comparator_specimen(draw.new_layout(), NAME, tmp_path / "none.spice")


# ----------------------------------------------------------------------------
# Built cell
# ----------------------------------------------------------------------------


def test_every_port_is_labelled_once_on_metal(written):
    (top,) = written.top_cells()
    assert labelled_once_on_metal(top, PORTS)


def test_cell_fits_the_column(written):
    (top,) = written.top_cells()
    assert top.dbbox().width() <= 40.0


def test_input_pairs_are_common_centroid(written):
    (top,) = written.top_cells()
    nets = Connectivity(written, top)
    boxes = {}
    for polygon in (region(top, "poly") & region(top, "diff")).each():
        shape = polygon.bbox().to_dtype(written.dbu)
        net = nets.net_at("poly", shape.center().x, shape.center().y)
        if net in ("VIN", "VCL", "VCH"):
            side = "L" if shape.center().x < 0 else "H"
            boxes.setdefault((side, net), []).append(shape)

    def centre(shapes):
        area = sum(shape.area() for shape in shapes)
        return (sum(shape.center().x * shape.area() for shape in shapes) / area,
                sum(shape.center().y * shape.area() for shape in shapes) / area)

    for side, reference in (("L", "VCL"), ("H", "VCH")):
        (x1, y1), (x2, y2) = centre(boxes[(side, "VIN")]), centre(boxes[(side, reference)])
        assert abs(x1 - x2) < GRID and abs(y1 - y2) < GRID, side


def test_risers_of_the_two_comparators_are_mirror_images(drawn):
    for net, riser in drawn.risers.items():
        if twin(net) == net:
            continue
        other = drawn.risers[twin(net)]
        assert riser.center().x == pytest.approx(-other.center().x), net
        assert (riser.bottom, riser.top) == pytest.approx((other.bottom, other.top)), net


def test_shared_risers_lie_near_the_axis(drawn):
    shared = [net for net in drawn.risers if twin(net) == net]
    assert sorted(shared) == ["BP", "IBIAS", "STROBE"]
    for net in shared:
        assert abs(drawn.risers[net].center().x) <= 2 * RISER_PITCH, net


def test_ibias_is_pinned_on_its_riser(drawn):
    assert drawn.labels["IBIAS"] == ("met3", drawn.risers["IBIAS"])


@pytest.mark.parametrize("net, other", [("L_ON", "H_ON"), ("QH", "QL"), ("VCL", "VCH"), ("STROBE", "STROBE"),
                                        ("H_AT", "L_AT"), ("BP", "BP"), ("IBIAS", "IBIAS")])
def test_twin_names_the_other_comparator(net, other):
    assert twin(net) == other
