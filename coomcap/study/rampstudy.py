# ----------------------------------------------------------------------------
# rampstudy.py
# Ramp study, window edges and Monte Carlo of the loop
# ----------------------------------------------------------------------------

import argparse
import csv
import dataclasses
import sys
from pathlib import Path

import numpy as np

from . import cvstudy, linearity, loop, mismatch

LSB       = loop.LSB_SPAN / 2 ** loop.BITS
CENTRES   = (0.45, 0.525, 0.6, 0.675, 0.75)
POINTS    = 60
FINE      = 8             # ramp points per LSB before refinement
OVERDRIVE = 4 * LSB       # beyond 0.3 V and 0.9 V on a full ramp
EDGE_SPAN = 140           # mV, farthest threshold step searched
CASES     = ("ideal", "mos", "merged", "extracted")


# ----------------------------------------------------------------------------
# Columns
# ----------------------------------------------------------------------------


def matched(laws):
    """C2's fitted law for all three groups, with C1a = C1b = C2/2."""
    half = laws[2].scaled(0.5)
    return half, half, laws[2]


def column(case, laws, vx):
    """A column of one case.

    ideal has linear capacitors, mos the fitted law of C2 with C1 = C2, and
    merged the same with the halves in one piece and an external mid-point.
    extracted takes the three fitted laws as they are, ratio error included."""
    if case == "ideal":
        return loop.ideal(vx=vx)
    if case == "mos":
        return loop.build(*matched(laws), vx)
    if case == "merged":
        return loop.build(*matched(laws), vx, merged=True)
    if case == "extracted":
        return loop.build(*laws, vx)
    raise ValueError(f"no case '{case}', the cases are {', '.join(CASES)}")


def full_range(col, lsb=None):
    """Linearity over 0.3 V to 0.9 V and the overdrive, by transitions."""
    vin = linearity.ramp(0.3 - OVERDRIVE, 0.9 + OVERDRIVE, LSB / FINE)
    return linearity.transitions(vin, col.convert(vin), convert=col.convert, lsb=lsb)


# ----------------------------------------------------------------------------
# 60-point ramp
# ----------------------------------------------------------------------------


@dataclasses.dataclass
class Window:
    centre: float
    vin:    np.ndarray
    codes:  np.ndarray
    result: linearity.Linearity

    @property
    def irregular(self):
        """Points whose code does not step by exactly one from the point before."""
        return int(np.count_nonzero(np.diff(self.codes) != 1))


def window(col, centre, points=POINTS):
    """Points in 1 LSB steps centred on the given input, and the DNL between them."""
    vin = centre + (np.arange(points) - (points - 1) / 2) * LSB
    fine = linearity.ramp(vin[0], vin[-1], LSB / FINE)
    result = linearity.transitions(fine, col.convert(fine), convert=col.convert)
    return Window(centre, vin, col.convert(vin), result)


def ramp_study(laws, vx, centres=CENTRES, cases=CASES):
    return {case: [window(column(case, laws, vx), centre) for centre in centres] for case in cases}


# ----------------------------------------------------------------------------
# Window edges
# ----------------------------------------------------------------------------


def shifted(col, which, millivolts):
    comparators = col.comparators
    if which == "low":
        moved = loop.Comparators(comparators.low + millivolts / 1000, comparators.high)
    elif which == "high":
        moved = loop.Comparators(comparators.low, comparators.high + millivolts / 1000)
    else:
        raise ValueError(f"no threshold '{which}', only low and high")
    return dataclasses.replace(col, comparators=moved)


def missing_codes(col):
    vin = linearity.ramp(0.3 - OVERDRIVE, 0.9 + OVERDRIVE, LSB / FINE)
    return linearity.missing(vin, col.convert(vin), col.convert)


def edge(col, which, sense, span=EDGE_SPAN):
    """First threshold step, in whole mV, at which missing codes begin."""
    if sense not in (1, -1):
        raise ValueError(f"sense {sense} is neither +1 nor -1")
    for step in range(1, span + 1):
        if missing_codes(shifted(col, which, sense * step)):
            return sense * step
    raise ValueError(f"no missing code within {span} mV of the {which} threshold, sense {sense:+d}")


def hand_edges(law, vx, vrh=0.9, vrl=0.3, low=0.525, high=0.675):
    """Window edges in mV where a residue just reaches VRL or VRH.

    One law serves C1 and C2, so a cycle gives p(r') = 2 p(r) - p(VDAC) with
    p(u) the gate charge at S/D voltage u, and the mid-point level is the
    mean of p(VRH) and p(VRL)."""
    def p(u):
        return float(law.charge(vx - u))

    def solve(target):
        a, b = vrl - 0.3, vrh + 0.3
        for _ in range(100):
            middle = (a + b) / 2
            a, b = (middle, b) if p(middle) > target else (a, middle)
        return (a + b) / 2

    mid = (p(vrh) + p(vrl)) / 2
    return {
        ("low", +1):  (solve((p(vrh) + p(vrl)) / 2) - low) * 1000,
        ("low", -1):  (solve((p(vrl) + mid) / 2) - low) * 1000,
        ("high", +1): (solve((p(vrh) + mid) / 2) - high) * 1000,
        ("high", -1): (solve((p(vrl) + p(vrh)) / 2) - high) * 1000,
    }


EDGES = (("low", -1), ("low", +1), ("high", -1), ("high", +1))


# ----------------------------------------------------------------------------
# Monte Carlo
# ----------------------------------------------------------------------------


def montecarlo(laws, units, vx, seed, samples):
    """Uncalibrated linearity of each sample, one generator from the seed.

    The errors are drawn around the matched laws, so the spread is that of
    the units alone and not the extracted ratio error."""
    rng = np.random.default_rng(seed)
    rows = []
    for sample in range(samples):
        c1a, c1b, c2 = mismatch.draw(matched(laws), units, rng)
        result = full_range(loop.build(c1a, c1b, c2, vx))
        v = vx - 0.6
        c1 = float(c1a.capacitance(v) + c1b.capacitance(v))
        code, dnl = result.worst("dnl")
        rows.append({
            "sample":    sample,
            "ratio_pct": (c1 / float(c2.capacitance(v)) - 1) * 100,
            "split_pct": float((c1a.capacitance(v) - c1b.capacitance(v)) / (c1 / 2)) * 100,
            "dnl_lsb":   dnl,
            "dnl_code":  code,
            "missing":   result.missing,
        })
    return rows


def worst_sample(rows):
    """The sample of largest |DNL|; the earlier sample wins a tie."""
    if not rows:
        raise ValueError("no Monte Carlo samples")
    return max(rows, key=lambda row: (abs(row["dnl_lsb"]), -row["sample"]))


# ----------------------------------------------------------------------------
# Laws from the C-V study
# ----------------------------------------------------------------------------


def read_laws(path, corner, variant, vx):
    """C1a, C1b and C2 laws from the C-V study's order-2 fits, held to the swept span."""
    found = cvstudy.laws(path, corner, variant, vx)
    span = (vx - cvstudy.HIGH_VP, vx - cvstudy.LOW_VP)
    return tuple(loop.Law(*found[group], *span) for group in ("c1a", "c1b", "c2"))



# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------


def _print_ramp(studies, out):
    """Every corner's table; the first corner's points and DNL go to files."""
    print(f"{'corner':<8} {'case':<10} {'centre V':>8} {'codes':>9} {'irregular':>9} {'worst DNL':>10} "
          f"{'at code':>7} {'missing':>7}")
    for corner, study in studies.items():
        for case, windows in study.items():
            for one in windows:
                code, worst = one.result.worst("dnl")
                print(f"{corner:<8} {case:<10} {one.centre:8.3f} {one.codes[0]:4d}-{one.codes[-1]:<4d} "
                      f"{one.irregular:9d} {worst:10.3f} {code:7d} {one.result.missing:7d}")

    study = next(iter(studies.values()))
    points, dnl = [("case", "centre_v", "vin_v", "code")], [("case", "centre_v", "code", "dnl_lsb")]
    for case, windows in study.items():
        for one in windows:
            points += [(case, f"{one.centre:.3f}", f"{vin:.6f}", int(at)) for vin, at in zip(one.vin, one.codes)]
            dnl += [(case, f"{one.centre:.3f}", int(at), f"{value:.5f}")
                    for at, value in zip(one.result.codes, one.result.dnl)]
    out.mkdir(parents=True, exist_ok=True)
    for name, rows in (("points.csv", points), ("dnl.csv", dnl)):
        with (out / name).open("w", newline="") as handle:
            csv.writer(handle).writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m coomcap.study.rampstudy")
    parser.add_argument("what", choices=("ramp", "edges", "montecarlo"))
    parser.add_argument("--fits", required=True, help="fits.csv of the C-V study")
    parser.add_argument("--vx", type=float, required=True)
    parser.add_argument("--variant", default="nvt_gnd")
    parser.add_argument("--corners", default="tt,ss_hot,ff_cold")
    parser.add_argument("--out", default="build/study/ramp")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--schematic", default="schematics/moscap_nvt.spice")
    args = parser.parse_args(argv)
    corners = args.corners.split(",")

    try:
        if args.what == "ramp":
            # linear capacitors do not change with the corner
            studies = {}
            for corner in corners:
                laws = read_laws(args.fits, corner, args.variant, args.vx)
                cases = CASES if not studies else CASES[1:]
                studies[corner] = ramp_study(laws, args.vx, cases=cases)
            _print_ramp(studies, Path(args.out))

            print(f"\n{'corner':<8} {'case':<10} {'DNL':>7} {'at code':>7} {'INL':>7} {'at code':>7} {'missing':>7}")
            for corner in corners:
                laws = read_laws(args.fits, corner, args.variant, args.vx)
                for case in (CASES if corner == corners[0] else CASES[1:]):
                    result = full_range(column(case, laws, args.vx))
                    dnl_code, dnl = result.worst("dnl")
                    inl_code, inl = result.worst("inl")
                    print(f"{corner:<8} {case:<10} {dnl:7.3f} {dnl_code:7d} {inl:7.3f} {inl_code:7d} "
                          f"{result.missing:7d}")

        elif args.what == "edges":
            print(f"{'corner':<8} {'case':<10} " + " ".join(f"{w + ('+' if s > 0 else '-'):>9}" for w, s in EDGES))
            for corner in corners:
                laws = read_laws(args.fits, corner, args.variant, args.vx)
                for case in (("ideal", "mos", "extracted") if corner == corners[0] else ("mos", "extracted")):
                    col = column(case, laws, args.vx)
                    found = [edge(col, which, sense) for which, sense in EDGES]
                    print(f"{corner:<8} {case:<10} " + " ".join(f"{value:+9d}" for value in found))
                hand = hand_edges(laws[2], args.vx)
                print(f"{corner:<8} {'hand':<10} " + " ".join(f"{hand[key]:+9.1f}" for key in EDGES))

        else:
            laws = read_laws(args.fits, corners[0], args.variant, args.vx)
            units = mismatch.units(args.schematic, Path(args.schematic).stem)
            rows = montecarlo(laws, units, args.vx, args.seed, args.samples)
            print(f"seed {args.seed}, {args.samples} samples, unit sigma {units.sigma * 100:.3f} %")
            print(f"{'sample':>6} {'C1/C2-1 %':>10} {'split %':>8} {'DNL':>7} {'at code':>7} {'missing':>7}")
            for row in rows:
                print(f"{row['sample']:6d} {row['ratio_pct']:10.4f} {row['split_pct']:8.4f} "
                      f"{row['dnl_lsb']:7.3f} {row['dnl_code']:7d} {row['missing']:7d}")
            worst = worst_sample(rows)
            print(f"worst sample {worst['sample']}: DNL {worst['dnl_lsb']:.3f} LSB, "
                  f"{sum(row['missing'] > 0 for row in rows)} of {len(rows)} samples miss codes")
    except ValueError as error:
        print(f"rampstudy: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
