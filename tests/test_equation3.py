# ----------------------------------------------------------------------------
# test_equation3.py
# Equation (3) levels and one-phase residues
# ----------------------------------------------------------------------------

import pytest

from coomcap.study import aphase, cvstudy, equation3, loop


def test_integrated_mid_point_is_the_mean_of_the_end_levels():
    # levels by decision: D = 0 at VRL (1.0 V below the gate), D = 2 at VRH
    at_vrl, mid, at_vrh = equation3.levels(0.11, 0.4, 1.0)
    assert mid == pytest.approx((at_vrl + at_vrh) / 2)
    assert at_vrl == pytest.approx(1.0 + 0.11 / 2)
    assert at_vrh == pytest.approx(0.4 + 0.11 * 0.16 / 2)


def test_printed_mid_point_term_is_twice_the_integral():
    # a1 (vh^2 + vl^2)/2 against /4: the gap is a1 (0.16 + 1.0)/4
    _, integrated, _ = equation3.levels(0.11, 0.4, 1.0)
    _, printed, _ = equation3.levels(0.11, 0.4, 1.0, printed=True)
    assert printed - integrated == pytest.approx(0.11 * 1.16 / 4)
    assert printed - integrated == pytest.approx(0.0319, abs=1e-4)


def test_linear_capacitors_give_the_textbook_residue():
    for decision, v0, vdac in ((0, 0.45, 0.3), (1, 0.6, 0.6), (2, 0.75, 0.9), (2, 0.8, 0.9)):
        assert equation3.residue(v0, decision, 0.0, 1.0, 1.30) == pytest.approx(2 * v0 - vdac)
    assert equation3.residue(0.45, 0, 0.0, 1.04, 1.30) == pytest.approx(0.45 + 1.04 * 0.15)


@pytest.mark.parametrize("decision, v0", [(0, 0.45), (1, 0.6), (2, 0.75), (1, 0.55)])
def test_residue_agrees_with_the_loop(decision, v0):
    # two calculations of one A phase: the closed form on q, and the loop's
    # charge balance with an amplifier of very high gain
    law = loop.Law(125, 0.11)
    col = loop.build(law, law, law.scaled(2), 1.30)
    assert equation3.loop_residue(col, v0, decision) == pytest.approx(
        equation3.residue(v0, decision, 0.11, 1.0, 1.30), abs=1e-7)


def test_mos_residue_of_the_mid_point_moves_by_the_hand_amount():
    # D = 1 from 0.6 V: q(V1) = 2 q(0.7) - (q(0.4) + q(1.0))/2, about 0.6046 V
    assert equation3.residue(0.6, 1, 0.11, 1.0, 1.30) == pytest.approx(0.6046, abs=2e-4)


@pytest.mark.parametrize("arguments, message", [
    ((0.6, 3, 0.1, 1.0, 1.3), "not 0, 1 or 2"),
    ((0.6, 1, 0.1, -1.0, 1.3), "not positive"),
    ((0.6, 1, float("nan"), 1.0, 1.3), "not a finite"),
    ((None, 1, 0.1, 1.0, 1.3), "not a finite"),
])
def test_bad_inputs_fail(arguments, message):
    with pytest.raises(ValueError, match=message):
        equation3.residue(*arguments)


# ----------------------------------------------------------------------------
# Comparison with the bench
# ----------------------------------------------------------------------------


def fit_rows(c1, c2, a1=0.11):
    rows = []
    for group, c0 in (("c1a", c1 / 2), ("c1b", c1 / 2), ("c2", c2), ("total", c1 + c2)):
        rows.append({"corner": "tt", "variant": "nvt_gnd", "vx": 1.30, "group": group, "c0_ff": c0,
                     "a1_per_v": a1, "a2_per_v2": 0.0, "c0_lin_ff": c0, "a1_lin_per_v": a1,
                     "c_03_ff": c0, "c_09_ff": c0, "fall_pct": 0.0, "slope_per_v": 0.0})
    return rows


def test_first_order_ratio_and_a1():
    a1, ratio = equation3.first_order(fit_rows(260.0, 250.0), "tt", "nvt_gnd", 1.30)
    assert (a1, ratio) == (0.11, pytest.approx(1.04))
    with pytest.raises(ValueError, match="no fit"):
        equation3.first_order(fit_rows(260.0, 250.0), "ss_hot", "nvt_gnd", 1.30)


def test_compare_needs_both_switch_kinds(tmp_path):
    fits = tmp_path / "fits.csv"
    cvstudy.write_fits(fits, fit_rows(250.0, 250.0))
    ideal = aphase.Result("tt", "ideal", 1, 0.6, 0.6046, 1.3)
    real = aphase.Result("tt", "real", 1, 0.6, 0.6100, 1.3)
    table = equation3.compare(fits, [ideal, real], "nvt_gnd", 1.30)
    assert len(table) == 1
    assert table[0]["integrated"] == pytest.approx(0.6046, abs=2e-4)
    assert table[0]["loop"] == pytest.approx(table[0]["integrated"], abs=1e-6)
    with pytest.raises(ValueError, match="no real-switch run"):
        equation3.compare(fits, [ideal], "nvt_gnd", 1.30)
