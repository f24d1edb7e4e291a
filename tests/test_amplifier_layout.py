# ----------------------------------------------------------------------------
# test_amplifier_layout.py
# Residue amplifier layout, its sizes and its rows
# ----------------------------------------------------------------------------

import re
from functools import partial

import pytest

from coomcap.blocks.amplifier import MIRRORS, PORTS, amplifier_specimen, diode, lone_row, mirror_rows
from coomcap.blocks.bands import ROW_LIMIT, Part, band, pair_rows, shares, sites
from coomcap.checks.connect import Connectivity
from coomcap.pdk import draw
from coomcap.pdk.tech import GRID, LAYERS
from coomcap.primitives.matched import DUMMY, Terminals, balanced_pattern, finger_row, strip_nets
import conftest
from conftest import SCHEMATICS, built, edited, labelled_once_on_metal, region, value_of, with_value

NAME = "residue_amp"


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    return built(tmp_path_factory.mktemp("gds"), [NAME])[NAME]


@pytest.fixture(scope="module")
def drawn():
    return amplifier_specimen(draw.new_layout(), NAME)


line_of   = partial(conftest.line_of, NAME)
rewritten = partial(conftest.rewritten, NAME)


def part_of(amplifier, instance):
    for band in amplifier.bands:
        for part, row in zip(band.parts, band.rows):
            if instance in part.devices.values():
                return part, row
    raise KeyError(instance)


def fails(path, message):
    with pytest.raises(ValueError, match=message):
        amplifier_specimen(draw.new_layout(), NAME, path)


# ----------------------------------------------------------------------------
# Sizes from the schematic
# ----------------------------------------------------------------------------


def test_changed_width_reaches_the_layout(tmp_path):
    old = line_of("XB4")
    width = value_of(old, "W") + 0.5
    path = edited(tmp_path, NAME, old, with_value(old, "W", f"{width:g}"))
    part, row = part_of(amplifier_specimen(draw.new_layout(), NAME, path), "XB4")
    assert part.w == width
    assert {round(shape.height(), 6) for _, shape in row.gates} == {width}


def test_drawn_width_of_each_device_is_its_schematic_width(drawn):
    for instance, (_, w, _, count) in drawn.sizes.items():
        total = 0.0
        for band in drawn.bands:
            for part, row in zip(band.parts, band.rows):
                for letter, name in part.devices.items():
                    if name == instance:
                        total += sum(shape.height() for mark, shape in row.gates if mark == letter)
        assert total == pytest.approx(w * count), instance


@pytest.mark.parametrize("length, passes", [("0.35", True), ("0.345", False)])
def test_pfet_lvt_length_limit(tmp_path, length, passes):
    old = line_of("XB4")
    path = edited(tmp_path, NAME, old, with_value(old, "L", length))
    if passes:
        amplifier_specimen(draw.new_layout(), NAME, path)
    else:
        fails(path, "outside the model's range")


def test_missing_instance_fails(tmp_path):
    fails(edited(tmp_path, NAME, line_of("XB7") + "\n", ""), "no instance XB7")


def test_rewired_instance_fails(tmp_path):
    old = line_of("XM2")
    fails(edited(tmp_path, NAME, old, old.replace(" INN ", " INP ")), "XM2 is wired")


def test_unequal_pair_fails(tmp_path):
    old = line_of("XM2")
    fails(edited(tmp_path, NAME, old, with_value(old, "W", f"{value_of(old, 'W') + 1:g}")),
          "XM1 and XM2 must have one size")


def test_mirror_of_unequal_lengths_fails(tmp_path):
    old = line_of("XB7")
    fails(edited(tmp_path, NAME, old, with_value(old, "L", f"{value_of(old, 'L') + 1:g}")),
          "must share flavour, W and L")


def test_stale_dummy_fails_and_the_line_it_names_passes(tmp_path):
    edits = []
    for instance in ("XM1", "XM2"):
        old = line_of(instance)
        edits.append((old, with_value(old, "W", f"{2 * value_of(old, 'W'):g}")))
    with pytest.raises(ValueError, match="XD_M12 must read") as failure:
        amplifier_specimen(draw.new_layout(), NAME, rewritten(tmp_path, *edits))
    wanted = re.search(r"must read '([^']+)'", str(failure.value)).group(1)
    assert value_of(wanted, "W") == 2 * value_of(line_of("XD_M12"), "W")
    path = rewritten(tmp_path, *edits, (line_of("XD_M12"), wanted))
    part, _ = part_of(amplifier_specimen(draw.new_layout(), NAME, path), "XM1")
    assert part.w == value_of(wanted, "W")


@pytest.mark.parametrize("edit, message", [
    (lambda: (line_of("XD_M12") + "\n", ""), "lacks the drawn dummy 'XD_M12 TAIL TAIL TAIL VSS"),
    (lambda: ("\n.ends", "\nXD_EXTRA VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 m=1\n.ends"),
     "XD_EXTRA of the schematic"),
    (lambda: ("\n.ends", "\nXM11 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=1 m=1\n.ends"), "XM11 is neither"),
])
def test_schematic_dummies_must_be_the_drawn_ones(tmp_path, edit, message):
    fails(rewritten(tmp_path, edit()), message)


def test_pair_too_wide_for_the_column_fails(tmp_path):
    edits = []
    for instance in ("XM1", "XM2"):
        old = line_of(instance)
        edits.append((old, with_value(old, "m", "40")))
    fails(rewritten(tmp_path, *edits), "over the column's 40 um")


def with_load(tmp_path, line):
    """A copy of the schematic whose MiM load is the given line, or none."""
    text = (SCHEMATICS / f"{NAME}.spice").read_text()
    text = "\n".join(row for row in text.splitlines() if row.split()[:1] != ["XCC"])
    head, _, tail = text.rpartition("\n.ends")
    path = tmp_path / f"{NAME}.spice"
    path.write_text(head + ("\n" + line if line else "") + "\n.ends" + tail + "\n")
    return path


def test_mim_load_is_drawn_above_the_bands(tmp_path):
    line = "XCC OUT VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=8 m=1"
    layout = draw.new_layout()
    amplifier = amplifier_specimen(layout, NAME, with_load(tmp_path, line))
    capm = region(amplifier.cell, "capm")
    assert capm.count() == 1
    assert capm.bbox().to_dtype(0.001).width() == pytest.approx(10)
    assert capm.bbox().to_dtype(0.001).height() == pytest.approx(8)
    assert amplifier.load.bottom > amplifier.risers["OUT"].top
    assert (region(amplifier.cell, "met1") & capm).is_empty()


def test_no_load_draws_no_capm(tmp_path):
    layout = draw.new_layout()
    amplifier = amplifier_specimen(layout, NAME, with_load(tmp_path, ""))
    assert amplifier.load is None
    index = layout.find_layer(*LAYERS["capm"])
    assert index is None or amplifier.cell.bbox_per_layer(index).empty()


@pytest.mark.parametrize("line, message", [
    ("XCC OUT VDD sky130_fd_pr__cap_mim_m3_1 W=12 L=12 m=1", "from OUT to VSS"),
    ("XCC OUT VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12 m=2", "must be one unit"),
    ("XCC OUT VSS sky130_fd_pr__cap_mim_m3_2 W=12 L=12 m=1", "not a sky130_fd_pr__cap_mim_m3_1"),
    ("XCC OUT sky130_fd_pr__cap_mim_m3_1 W=12 L=12 m=1", "two plates"),
    ("XCC OUT VSS sky130_fd_pr__cap_mim_m3_1 W=0.995 L=12 m=1", "1 um wide at least"),
    ("XCC OUT VSS sky130_fd_pr__cap_mim_m3_1 W=36 L=12 m=1", "over the"),
    ("XCC OUT VSS sky130_fd_pr__cap_mim_m3_1 L=12", "gives no w"),
])
def test_bad_mim_load_fails(tmp_path, line, message):
    fails(with_load(tmp_path, line), message)


def test_missing_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        amplifier_specimen(draw.new_layout(), NAME, tmp_path / "none.spice")


# ----------------------------------------------------------------------------
# Built cell
# ----------------------------------------------------------------------------


def test_every_port_is_labelled_once_on_metal(written):
    (top,) = written.top_cells()
    assert labelled_once_on_metal(top, PORTS)


def test_input_pair_is_common_centroid(written):
    (top,) = written.top_cells()
    nets = Connectivity(written, top)
    boxes = {"INP": [], "INN": []}
    for polygon in (region(top, "poly") & region(top, "diff")).each():
        shape = polygon.bbox().to_dtype(written.dbu)
        net = nets.net_at("poly", shape.center().x, shape.center().y)
        if net in boxes:
            boxes[net].append(shape)
    assert len(boxes["INP"]) == len(boxes["INN"]) > 0

    def centre(shapes):
        area = sum(shape.area() for shape in shapes)
        return (sum(shape.center().x * shape.area() for shape in shapes) / area,
                sum(shape.center().y * shape.area() for shape in shapes) / area)

    (x1, y1), (x2, y2) = centre(boxes["INP"]), centre(boxes["INN"])
    assert abs(x1 - x2) < GRID and abs(y1 - y2) < GRID


def test_cell_fits_the_column(written):
    (top,) = written.top_cells()
    assert top.dbbox().width() <= 40.0


def test_fold_risers_are_mirror_images(drawn):
    first, second = drawn.risers["FOLD1"], drawn.risers["FOLD2"]
    assert first.center().x == pytest.approx(-second.center().x)
    assert first.top == pytest.approx(second.top)


def test_out_and_bias_risers_stay_clear_of_the_pair(drawn):
    pair = drawn.bands[-1]
    top_of_pair = pair.ring.outer.moved(pair.offset).top
    for net, riser in drawn.risers.items():
        if net not in ("FOLD1", "FOLD2", "TAIL"):
            assert riser.bottom > top_of_pair, net


# ----------------------------------------------------------------------------
# Rows with odd units
# ----------------------------------------------------------------------------

TERMINALS = {"R": Terminals("G", "R"), "a": Terminals("G", "DA"), "b": Terminals("G", "DB")}


def units(pattern):
    runs = []
    for letter in pattern:
        if runs and runs[-1][0] == letter:
            runs[-1][2] += 1
        else:
            runs.append([letter, 0, 1])
    return [(DUMMY, 0, 1)] + [tuple(run) for run in runs] + [(DUMMY, 0, 1)]


def test_odd_units_at_the_ends_begin_on_their_drains():
    assert strip_nets(units("Raaaab"), TERMINALS, "S") == ["R", "R", "S", "DA", "S", "DA", "S", "DB", "DB"]


def test_even_units_begin_on_the_source():
    assert strip_nets(units("aabb"), TERMINALS, "S") == ["S", "S", "DA", "S", "DB", "S", "S"]


def test_odd_unit_inside_a_row_fails():
    with pytest.raises(ValueError, match="must stand at an end"):
        strip_nets(units("aRab"), TERMINALS, "S")


def test_odd_single_fingers_draw_with_dummies_on_the_end_strips():
    layout = draw.new_layout()
    row = finger_row(layout.create_cell("trial"), "nfet_01v8", 2.0, 1.0, 1, "Raaaab", TERMINALS, "S")
    assert row.dummies == ["R", "DB"]
    assert [net for net, _ in row.strips] == ["R", "R", "S", "DA", "S", "DA", "S", "DB", "DB"]


def test_three_fingers_of_a_unit_still_fail():
    with pytest.raises(ValueError, match="even count of fingers"):
        finger_row(draw.new_layout().create_cell("trial"), "nfet_01v8", 2.0, 1.0, 3, "ab", TERMINALS, "S")


@pytest.mark.parametrize("counts, order, pattern", [
    ({"R": 1, "a": 4}, "aR", "aaRaa"),
    ({"R": 1, "a": 3, "b": 3, "c": 1}, "abRc", "baRabcab"),
    ({"a": 1, "b": 1}, "ab", "ab"),
    ({"a": 1, "b": 1}, "ba", "ba"),
])
def test_balanced_patterns(counts, order, pattern):
    assert balanced_pattern(counts, order) == pattern


def test_balanced_pattern_needs_every_letter_in_its_order():
    with pytest.raises(ValueError, match="must name each letter"):
        balanced_pattern({"a": 1, "b": 1}, "a")


def sizes(width, counts):
    names = ["XB1", "XM0", "XB2", "XB5"]
    return {name: ("nfet_01v8", width, 1.0, count) for name, count in zip(names, counts)}


def test_bias_mirror_of_even_counts_is_one_row():
    ((row,),) = mirror_rows("M0", "bias", sizes(2.0, [2, 8, 2, 2]))
    assert (row.w, row.fingers, row.pattern) == (2.0, 2, "aacRbaa")


def test_bias_mirror_halves_its_width_where_five_tracks_fit():
    ((row,),) = mirror_rows("M0", "bias", sizes(4.0, [1, 4, 1, 1]))
    assert (row.w, row.fingers) == (2.0, 2)
    assert sorted(row.pattern) == sorted("Raaaabc")


def test_bias_mirror_of_narrow_odd_devices_puts_them_at_ends():
    ((main, apart),) = mirror_rows("M0", "bias", sizes(2.0, [1, 4, 1, 1]))
    assert (main.w, main.fingers, main.pattern) == (2.0, 1, "Raaaab")
    assert (apart.name, apart.w, apart.fingers, apart.pattern) == ("B5", 1.0, 2, "c")


def test_wide_mirror_folds_into_bands_that_keep_every_unit():
    wide = {name: ("pfet_01v8_lvt", 6.0, 3.0, count) for name, count in zip(MIRRORS["mirror_p"], [2, 8, 8, 2])}
    bands = mirror_rows("M34", "mirror_p", wide)
    assert len(bands) == 3
    assert all(len(parts) == 1 and parts[0].width <= ROW_LIMIT for parts in bands)
    patterns = "".join(parts[0].pattern for parts in bands)
    assert sorted(patterns) == sorted("R" + "a" * 4 + "b" * 4 + "c")


def test_mirror_folds_just_past_the_limit():
    wide = {name: ("pfet_01v8_lvt", 6.0, 3.0, count) for name, count in zip(MIRRORS["mirror_p"], [2, 8, 8, 2])}
    width = mirror_rows("M34", "mirror_p", wide)[0][0].width
    assert len(mirror_rows("M34", "mirror_p", wide, limit=width)) == 3
    assert len(mirror_rows("M34", "mirror_p", wide, limit=width - 0.005)) > 3


@pytest.mark.parametrize("counts, expected", [
    ({"a": 4, "b": 4}, [{"a": 2, "b": 2}, {"a": 2, "b": 2}]),
    ({"R": 1, "c": 1}, [{"R": 1}, {"c": 1}]),
    ({"a": 3}, [{"a": 2}, {"a": 1}]),
])
def test_shares_spread_the_remainders(counts, expected):
    assert shares(counts, 2) == expected


def test_wide_cascodes_fold_alike_and_the_diode_follows():
    layout_sizes = ("pfet_01v8_lvt", 5.0, 1.0, 24)
    left, right = lone_row("M5", "XM5", layout_sizes), lone_row("M6", "XM6", layout_sizes)
    bands = pair_rows(left, right, diode("B4", "XB4", ("pfet_01v8_lvt", 1.0, 2.5, 1)), ROW_LIMIT)
    assert [len(parts) for parts in bands] == [2, 2, 3]
    assert [parts[-1].name for parts in bands] == ["M6a", "M6b", "B4"]
    assert sum(len(parts[0].pattern) for parts in bands) == sum(len(parts[1].pattern) for parts in bands) == 12


# ----------------------------------------------------------------------------
# Bands and landing sites
# ----------------------------------------------------------------------------

# G is the drain and gate of the mirror's reference, P a drain and a gate of the second row
MIRROR = Part("M", "nfet_01v8", 2.0, 0.5, 2, "RaaR", {"R": Terminals("G", "G"), "a": Terminals("G", "D")}, "VSS",
              {"R": "XR", "a": "XA"})
CROSS = Part("X", "nfet_01v8", 2.0, 0.5, 2, "AB", {"A": Terminals("G", "P"), "B": Terminals("P", "Q")}, "VSS",
             {"A": "XP", "B": "XQ"})


@pytest.mark.parametrize("part, net", [(MIRROR, "G"), (CROSS, "P")])
def test_net_on_a_drain_and_a_gate_of_one_row_lands_on_both(part, net):
    placed = band(draw.new_layout(), "trial", [part], "VSS")
    (row,) = placed.rows
    boxes = [site.box for site in sites([placed]) if site.net == net]
    assert boxes == [row.gate_tracks[net], row.tracks[net]]


def test_skip_leaves_a_net_out():
    placed = band(draw.new_layout(), "trial", [CROSS], "VSS")
    every = [site.net for site in sites([placed])]
    kept = [site.net for site in sites([placed], skip=("P",))]
    assert "P" in every and "VSS" not in every
    assert kept == [net for net in every if net != "P"]


@pytest.mark.parametrize("parts, side, other", [((CROSS, MIRROR), "left", "right"),
                                                ((MIRROR, CROSS), "right", "left")])
def test_body_track_of_a_row_of_two_gate_nets_reaches_the_ring_beside_it(parts, side, other):
    placed = band(draw.new_layout(), "trial", list(parts), "VSS")
    track = placed.rows[parts.index(CROSS)].tracks["VSS"]
    assert track.left < placed.ring.sides[side].center().x < track.right
    assert not track.left < placed.ring.sides[other].center().x < track.right


def test_row_of_two_gate_nets_inside_a_band_fails():
    with pytest.raises(ValueError, match="must stand at an end"):
        band(draw.new_layout(), "trial", [MIRROR, CROSS, MIRROR], "VSS")
