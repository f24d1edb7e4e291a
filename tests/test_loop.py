# ----------------------------------------------------------------------------
# test_loop.py
# Behavioural loop, transitions, window edges and mismatch
# ----------------------------------------------------------------------------

import dataclasses
import math
from pathlib import Path

import numpy as np
import pytest

from coomcap.study import cvstudy, linearity, loop, mismatch, rampstudy

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "loop"
LSB   = 0.6 / 512
MOS   = (loop.Law(125, 0.11), loop.Law(125, 0.11), loop.Law(250, 0.11))


def mos_column(**options):
    return loop.build(*MOS, vx=1.30, **options)


# ----------------------------------------------------------------------------
# Transitions on hand-made curves
# ----------------------------------------------------------------------------


def staircase(widths, step=0.01):
    """A ramp and its codes, code k held over widths[k] ramp steps."""
    codes = np.repeat(np.arange(len(widths)), widths)
    return np.arange(codes.size) * step, codes


def test_wide_and_missing_code():
    # codes 0..9, code 4 two and a half LSB wide, code 7 missing
    widths = [10, 10, 10, 10, 25, 10, 10, 0, 10, 10]
    vin, codes = staircase(widths)
    result = linearity.transitions(vin, codes, lsb=0.1)
    assert result.first == 0 and result.last == 9
    assert np.allclose(result.dnl, [0, 0, 0, 1.5, 0, 0, -1, 0])
    assert result.missing == 1
    code, dnl = result.worst("dnl")
    assert code == 4 and dnl == pytest.approx(1.5)

    # INL: late by the extra width after the wide code, one LSB less after the missing one
    assert np.allclose(result.inl, [0, 0, 0, 0, 1.5, 1.5, 1.5, 0.5, 0.5])


def test_mean_lsb_is_the_end_point_width():
    widths = [10, 10, 10, 10, 25, 10, 10, 0, 10, 10]
    result = linearity.transitions(*staircase(widths))
    assert math.isclose(result.lsb, (0.945 - 0.095) / 8)
    assert abs(result.inl[-1]) < 1e-12 and abs(result.inl[0]) < 1e-12


@pytest.mark.parametrize("order", [(3, -2), (-2, 3)])
def test_worst_dnl_in_both_orders(order):
    widths = [10, 10, 10 + order[0], 10, 10 + order[1], 10, 10]
    result = linearity.transitions(*staircase(widths), lsb=0.1)
    expected = 2 if abs(order[0]) > abs(order[1]) else 4
    assert result.worst("dnl")[0] == expected


def test_codes_below_the_first_are_not_judged():
    # a dip under the first code leaves the transitions of the codes above it
    vin = np.arange(12) * 0.1
    codes = np.array([2, 1, 2, 2, 3, 3, 4, 4, 5, 5, 6, 6])
    result = linearity.transitions(vin, codes, lsb=0.2)
    assert result.first == 2
    assert np.allclose(result.transitions, [0.35, 0.55, 0.75, 0.95])


def test_refinement_finds_a_code_between_ramp_points():
    # code 5 is 0.3 steps wide, so no ramp point shows it
    edges = np.array([0.0, 1, 2, 3, 4, 5, 5.3, 6.3, 7.3, 8.3])

    def convert(v):
        return np.searchsorted(edges, np.asarray(v), side="right") - 1

    vin = np.arange(0.5, 9.0, 1.0)
    assert 5 not in convert(vin)
    result = linearity.transitions(vin, convert(vin), convert=convert, lsb=1.0)
    assert result.missing == 0
    assert result.dnl[result.codes == 5][0] == pytest.approx(-0.7, abs=1e-9)
    assert linearity.missing(vin, convert(vin), convert) == 0


@pytest.mark.parametrize("vin, codes, message", [
    ([0.0, 0.1, 0.2], [0, 1], "differ in length"),
    ([0.0, 0.2, 0.1, 0.3, 0.4], [0, 1, 2, 3, 4], "does not rise"),
    ([0.0, 0.1, 0.2, 0.3, 0.4], [0.0, 1.0, 2.0, 3.0, 4.0], "not integers"),
    ([0.0, 0.1, 0.2], [0, 1, 2], "too few"),
    ([0.0], [0], "fewer than two"),
    ([0.0, float("nan"), 0.2, 0.3, 0.4], [0, 1, 2, 3, 4], "does not rise"),
])
def test_garbled_ramps_fail(vin, codes, message):
    with pytest.raises(ValueError, match=message):
        linearity.transitions(np.array(vin), np.array(codes))


# ----------------------------------------------------------------------------
# Loop against hand calculations
# ----------------------------------------------------------------------------


def test_ideal_column_has_no_dnl():
    result = rampstudy.full_range(loop.ideal())
    assert (result.first, result.last) == (0, 511)
    assert max(abs(result.dnl)) < 0.01
    assert result.missing == 0


def test_ideal_transitions_sit_on_the_ideal_grid():
    # twelve decisions leave raw steps of 1/8 LSB, so every transition
    # sits 1/16 LSB below the ideal half-LSB point
    result = rampstudy.full_range(loop.ideal(), lsb=LSB)
    ideal = 0.3 + (np.arange(1, 512) - 0.5) * LSB - LSB / 16
    assert np.max(np.abs(result.transitions - ideal)) < 1e-3 * LSB


def test_first_residue_is_halved():
    decisions, outputs = loop.ideal().residues(np.array([0.3, 0.6, 0.9]))
    assert np.allclose(outputs[:, 0], [0.45, 0.6, 0.75], atol=1e-9)
    assert np.array_equal(decisions[:, 0], [0, 1, 2])


def test_mos_bow_matches_the_charge_law():
    # the code follows p(VIN) between p(0.3 V) and p(0.9 V)
    law = MOS[2]
    p = lambda u: float(law.charge(1.30 - u))
    hand = ((p(0.6) - p(0.3)) / (p(0.9) - p(0.3)) - 0.5) * 512
    result = rampstudy.full_range(mos_column())
    inl = dict(zip(range(result.first + 1, result.last + 1), result.inl))
    assert inl[256] == pytest.approx(-hand, abs=0.05)
    assert hand == pytest.approx(3.92, abs=0.02)
    assert max(abs(result.dnl)) < 0.1


def test_moved_mid_point_gives_the_hand_dnl():
    # A mid-point moved by half an LSB, with linear capacitors, widens the
    # code at the lower first-cycle transition by that much, narrows the one
    # at the upper by as much, and moves the second-cycle ones by half of it.
    moved = 0.5 * LSB
    col = loop.build(loop.Law(125), loop.Law(125), loop.Law(250), merged=True, vmid=0.6 + moved)
    result = rampstudy.full_range(col)
    dnl = dict(zip(result.codes, result.dnl))
    # the step may fall across two codes, so the DNL is summed around it
    def around(vin):
        centre = int(round((vin - 0.3 - moved) / LSB))
        return sum(dnl[code] for code in range(centre - 2, centre + 3))

    assert around(0.45) == pytest.approx(0.5, abs=0.02)
    assert around(0.75) == pytest.approx(-0.5, abs=0.02)
    assert around(0.525) == pytest.approx(0.25, abs=0.02)
    assert around(0.675) == pytest.approx(-0.25, abs=0.02)
    assert around(0.6) == pytest.approx(0.0, abs=0.02)
    assert max(abs(result.dnl)) <= 0.52


def test_merged_halves_show_the_mid_point_error():
    split = rampstudy.window(mos_column(), 0.45)
    merged = rampstudy.window(mos_column(merged=True), 0.45)
    assert abs(split.result.worst("dnl")[1]) < 0.1
    assert merged.result.worst("dnl")[1] > 3.0


# ----------------------------------------------------------------------------
# Window edges
# ----------------------------------------------------------------------------

# Steps just inside and just outside each edge, in mV. With linear
# capacitors the residue reaches VRL or VRH at 75 mV either way. With
# a1 = 0.11/V the hand edges lie at -78.4, +70.4, -79.6 and +71.5 mV.
LINEAR_STEPS = [("low", -72, -78), ("low", 72, 78), ("high", -72, -78), ("high", 72, 78)]
MOS_STEPS    = [("low", -76, -84), ("low", 68, 75), ("high", -77, -85), ("high", 69, 77)]


@pytest.mark.parametrize("which, inside, outside", LINEAR_STEPS)
def test_linear_window_edges(which, inside, outside):
    col = loop.ideal()
    assert rampstudy.missing_codes(rampstudy.shifted(col, which, inside)) == 0
    assert rampstudy.missing_codes(rampstudy.shifted(col, which, outside)) > 0


@pytest.mark.parametrize("which, inside, outside", MOS_STEPS)
def test_mos_window_edges(which, inside, outside):
    col = mos_column()
    assert rampstudy.missing_codes(rampstudy.shifted(col, which, inside)) == 0
    assert rampstudy.missing_codes(rampstudy.shifted(col, which, outside)) > 0


def test_hand_edges():
    linear = rampstudy.hand_edges(loop.Law(250), 1.30)
    assert all(abs(abs(value) - 75) < 1e-6 for value in linear.values())
    edges = rampstudy.hand_edges(MOS[2], 1.30)
    assert edges[("low", 1)] == pytest.approx(70.4, abs=0.1)
    assert edges[("low", -1)] == pytest.approx(-78.4, abs=0.1)
    assert edges[("high", 1)] == pytest.approx(71.5, abs=0.1)
    assert edges[("high", -1)] == pytest.approx(-79.6, abs=0.1)


def test_edge_search_needs_a_sense():
    with pytest.raises(ValueError, match="sense"):
        rampstudy.edge(loop.ideal(), "low", 0)
    with pytest.raises(ValueError, match="no threshold"):
        rampstudy.shifted(loop.ideal(), "middle", 5)


# ----------------------------------------------------------------------------
# Amplifier
# ----------------------------------------------------------------------------


def test_finite_gain_matches_the_closed_loop_formula():
    # Linear C1 = C2 = C and VIN = 0.9 V. H gives 2C (VX + y1 - v1) =
    # C (VX - 0.6) + C (VX - 0.9) with v = 0.6 - gain y, and the A phase at
    # D = 2 gives y1 - 2 v1 = 2 y2 - 0.9 - v2.
    gain = 1000.0
    v1 = 0.75 - 0.15 / (1 + gain)
    y1 = (0.6 - v1) / gain
    v2 = (2 * v1 - 0.9 - y1 + 1.2 / gain) / (1 + 2 / gain)

    col = loop.ideal(amplifier=loop.Amplifier(gain=gain))
    decisions, outputs = col.residues(np.array([0.9]))
    assert outputs[0, 0] == pytest.approx(v1, abs=1e-9)
    assert decisions[0, 0] == 2
    assert outputs[0, 1] == pytest.approx(v2, abs=1e-9)
    assert 0.6 - v2 == pytest.approx(1.5e-4, abs=1e-5)


def test_offset_shifts_without_dnl():
    col = loop.ideal(amplifier=loop.Amplifier(offset=0.005))
    result = rampstudy.full_range(col)
    assert max(abs(result.dnl)) < 0.01


def test_clipped_output_holds_its_charge():
    col = loop.ideal(amplifier=loop.Amplifier(low=0.28, high=0.92))
    shifted = rampstudy.shifted(col, "low", 100)
    # first residue 0.62 V takes D = 0 and asks 0.94 V of the next cycle
    _, outputs = shifted.residues(np.array([0.64]))
    assert outputs[0, 0] == pytest.approx(0.62)
    assert outputs[0, 1] == pytest.approx(0.92)


def test_amplifier_table():
    table = ((-1e-3, 0.0, 1e-3), (1.2, 0.6, 0.0))
    col = loop.ideal(amplifier=loop.Amplifier(table=table))
    _, outputs = col.residues(np.array([0.5]))
    assert outputs[0, 0] == pytest.approx(0.55, abs=5e-4)


@pytest.mark.parametrize("options, message", [
    ({"gain": 0.0}, "not positive"),
    ({"gain": float("inf")}, "not a finite"),
    ({"low": 1.0, "high": 0.5}, "not in order"),
    ({"table": ((0.0, 1.0), (0.2, 0.4))}, "must rise"),
    ({"table": ((0.0,), (0.2,))}, "two points"),
])
def test_bad_amplifiers_fail(options, message):
    with pytest.raises(ValueError, match=message):
        loop.Amplifier(**options)


# ----------------------------------------------------------------------------
# Capacitor law
# ----------------------------------------------------------------------------


def test_law_charge_is_the_integral_of_its_capacitance():
    law = loop.Law(100, 0.5, -0.3, 0.4, 1.0)
    v = np.array([-0.5, 0.2, 0.4, 0.55, 0.9, 1.0, 1.8])
    step = 1e-6
    slope = (law.charge(v + step) - law.charge(v - step)) / (2 * step)
    assert slope == pytest.approx(law.capacitance(v), rel=1e-6)
    assert law.charge(0.0) == pytest.approx(-100 * 1.152 * 0.4 + 100 * (0.4 + 0.04 - 0.0064))


def test_law_holds_its_edge_values_outside_its_span():
    law = loop.Law(100, 0.5, -0.3, 0.4, 1.0)
    assert law.capacitance(1.5) == pytest.approx(law.capacitance(1.0))
    assert law.capacitance(-2.0) == pytest.approx(law.capacitance(0.4))
    assert loop.Law(100, 0.5, -0.3).capacitance(-2.0) < 0


def test_parallel_laws_add():
    one, other = loop.Law(100, 0.1, 0.01), loop.Law(50, 0.4, -0.02)
    v = np.array([0.3, 0.7, 1.0])
    assert one.plus(other).capacitance(v) == pytest.approx(one.capacitance(v) + other.capacitance(v))


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------


@pytest.mark.parametrize("make, message", [
    (lambda: loop.Law(-1.0), "not positive"),
    (lambda: loop.Law(float("nan")), "not a finite"),
    (lambda: loop.Law("125"), "not a finite"),
    (lambda: loop.Comparators(0.7, 0.5), "not in order"),
    (lambda: loop.Law(100, 0.1, 0.0, 1.0, 0.4), "is empty"),
    (lambda: loop.Law(100, 0.5, -0.3, -2.0, 1.0), "not positive at"),
    (lambda: loop.Level(10.0, 0.0), "not positive"),
    (lambda: dataclasses.replace(loop.ideal(), dac=loop.ideal().dac[:2]), "three levels"),
    (lambda: dataclasses.replace(loop.ideal(), mid=1.0), "not a level"),
    (lambda: dataclasses.replace(loop.ideal(), c2=250.0), "not a capacitor law"),
    (lambda: dataclasses.replace(loop.ideal(), parasitic=-1.0), "negative"),
    (lambda: dataclasses.replace(loop.ideal(), decisions=1), "at least 2"),
])
def test_garbled_loop_inputs_fail(make, message):
    with pytest.raises(ValueError, match=message):
        make()


def test_laws_come_from_the_study_fits(tmp_path):
    rows = [{"corner": "tt", "variant": "nvt_gnd", "vx": 1.30, "group": group, "c0_ff": c0,
             "a1_per_v": 0.1, "a2_per_v2": 0.01, "c0_lin_ff": c0, "a1_lin_per_v": 0.1,
             "c_03_ff": c0, "c_09_ff": c0, "fall_pct": 0.0, "slope_per_v": 0.0}
            for group, c0 in (("c1a", 120.0), ("c1b", 121.0), ("c2", 240.0))]
    path = tmp_path / "fits.csv"
    cvstudy.write_fits(path, rows)
    laws = rampstudy.read_laws(path, "tt", "nvt_gnd", 1.30)
    assert [law.c0 for law in laws] == [120.0, 121.0, 240.0]
    assert laws[2].a2 == 0.01
    with pytest.raises(ValueError, match="expected 1"):
        rampstudy.read_laws(path, "tt", "nvt_gnd", 1.25)


# ----------------------------------------------------------------------------
# Mismatch
# ----------------------------------------------------------------------------


def test_units_of_the_nvt_specimen():
    units = mismatch.units(ROOT / "schematics" / "moscap_nvt.spice", "moscap_nvt")
    assert units.counts == {"C1a": 4, "C1b": 4, "C2": 8}
    assert units.area == pytest.approx(4 * 2.75 * 0.9)
    assert units.sigma == pytest.approx(0.0058 / math.sqrt(9.9))


def test_draws_follow_the_unit_sigma():
    units = mismatch.Units({"C1a": 5, "C1b": 5, "C2": 10}, 8.1)
    rng = np.random.default_rng(7)
    samples = np.array([[law.c0 for law in mismatch.draw(MOS, units, rng)] for _ in range(4000)])
    spread = samples.std(axis=0) / np.array([law.c0 for law in MOS])
    assert spread == pytest.approx(units.sigma / np.sqrt([5, 5, 10]), rel=0.08)


def test_draws_repeat_from_a_seed():
    units = mismatch.Units({"C1a": 5, "C1b": 5, "C2": 10}, 8.1)
    first = mismatch.draw(MOS, units, np.random.default_rng(3))
    again = mismatch.draw(MOS, units, np.random.default_rng(3))
    assert first == again


def test_garbled_units_fail(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(".subckt bad T1 X A B F VSS\nXC1a_1 A T1 A VSS nfet L=0.9\n.ends\n")
    with pytest.raises(ValueError, match="no W or L"):
        mismatch.units(bad, "bad")
    with pytest.raises(ValueError, match="no subcircuit"):
        mismatch.units(bad, "other")
    with pytest.raises(ValueError, match="one unit or more"):
        mismatch.Units({"C1a": 5, "C2": 10}, 8.1)


def test_unknown_case_fails():
    with pytest.raises(ValueError, match="no case"):
        rampstudy.column("nokase", MOS, 1.30)


def test_matched_laws_keep_the_shape_of_c2():
    laws = (loop.Law(130, 0.2), loop.Law(131, 0.2), loop.Law(250, 0.1))
    c1a, c1b, c2 = rampstudy.matched(laws)
    assert c1a == c1b and c1a.c0 == 125 and c1a.a1 == 0.1 and c2 == laws[2]


@pytest.mark.parametrize("values, expected", [((0.3, -0.4), 1), ((-0.4, 0.3), 0), ((0.2, 0.2), 0)])
def test_worst_sample_in_both_orders(values, expected):
    rows = [{"sample": index, "dnl_lsb": value} for index, value in enumerate(values)]
    assert rampstudy.worst_sample(rows)["sample"] == expected
    with pytest.raises(ValueError, match="no Monte Carlo"):
        rampstudy.worst_sample([])
