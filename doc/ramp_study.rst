.. ----------------------------------------------------------------------------
.. ramp_study.rst
.. Behavioural loop, 60-point ramps and Monte Carlo
.. ----------------------------------------------------------------------------

==============================
Ramp study of the cyclic loop
==============================

1. Design
---------

``coomcap.study.loop`` models the column's conversion in the charge domain. It
follows the phases of the column: S0 samples VIN on C2 and the mid-point on
C1, H joins T1 to X with all three capacitors on VOUT, and eleven pairs of
sample and amplify phases follow. Each amplify phase finds the output at which
the charge on the summing node (the gates of C1 and C2 and the parasitic at X)
equals the charge that it held before, with the amplifier's DC transfer, clip
levels and offset setting the node voltage. The comparators decide on the
held output, twelve decisions are made, and their weighted sum is rounded
once to 9 bits.

The loop assumes no level of its own. Its inputs are listed below.

.. list-table::
   :header-rows: 1

   * - Input
     - Form
   * - C1a, C1b, C2
     - C(V) = C0(1 + a1 V + a2 V²) with V from gate to S/D, held to the span
       on which it was fitted
   * - DAC levels for D = 0, 1, 2
     - gate charge of C1 with its gate at VX, and its capacitance there
   * - Sampled mid-point
     - a level of the same form, taken in S0
   * - Comparators
     - the two trip points
   * - Amplifier
     - gain or a table of its DC transfer, clip levels, offset
   * - Summing node
     - VX and the parasitic capacitance at X
   * - Decoding
     - a function of the twelve decisions, the hook for the calibration model

DNL and INL are found from code transitions. A ramp with eight points per LSB
brackets each transition, which 48 bisections on the input then narrow to the
floating-point resolution of the input, so a code narrower than the ramp step
is still found and a missing code has zero width. DNL is judged on every code
between the end codes that the ramp reaches, against the mean code width, and
INL against the line through the first and last transitions. One LSB is 600 mV
/ 512 = 1.172 mV.

2. Cases
--------

The cases are listed below. The MOS laws are the order-2 fits of the C–V study
at VX = 1.30 V with the body at ground (``make study`` at commit ea1d18e,
``build/study/cv/fits.csv``, and C–V study of the MOS capacitors, Section 3.1).
The amplifier has a gain of 10⁹ and clips at 0.1 V and 1.4 V, the comparators
trip at 0.525 V and 0.675 V, and the decoding uses the ideal weights, because
the calibration model comes with the digital logic.

.. list-table::
   :header-rows: 1

   * - Case
     - Capacitors
     - D = 1 level and sampled mid-point
   * - ideal
     - no voltage coefficient, C1a = C1b = C2/2
     - C1a on VRH, C1b on VRL
   * - mos
     - the law of C2 for all three, C1a = C1b = C2/2
     - C1a on VRH, C1b on VRL
   * - merged
     - as mos, with C1a and C1b in one piece
     - C1 on an external 0.6 V
   * - extracted
     - the three fitted laws as they are, C1/C2 = 0.9997
     - C1a on VRH, C1b on VRL

Each ramp has 60 points in 1 LSB steps, centred on the five inputs at which a
first or second decision changes: 0.45 V and 0.75 V (D1), 0.525 V and 0.675 V
(D2), and 0.6 V.

3. Results
----------

The worst DNL over the codes inside each 60-point ramp is given below, with
the number of missing codes where a ramp misses any (``make study`` at commit
ea1d18e, ``build/study/ramp.txt``). Linear capacitors give 0.000 LSB at every
centre, so their rows are left out.

.. list-table::
   :header-rows: 1

   * - Corner
     - Case
     - 0.450 V
     - 0.525 V
     - 0.600 V
     - 0.675 V
     - 0.750 V
   * - tt
     - mos
     - 0.001
     - 0.003
     - 0.004
     - 0.005
     - 0.006
   * - tt
     - merged
     - 3.718
     - 1.901
     - 0.466
     - −1.000 (1 missing)
     - −1.000 (3 missing)
   * - tt
     - extracted
     - −0.036
     - −0.019
     - −0.006
     - −0.019
     - −0.037
   * - ss_hot
     - mos
     - 0.002
     - 0.003
     - 0.005
     - 0.006
     - 0.007
   * - ss_hot
     - merged
     - 4.571
     - 2.373
     - −0.617
     - −1.000 (1 missing)
     - −1.000 (4 missing)
   * - ss_hot
     - extracted
     - −0.029
     - −0.019
     - −0.007
     - −0.018
     - −0.036
   * - ff_cold
     - mos
     - 0.001
     - 0.002
     - 0.003
     - 0.004
     - 0.005
   * - ff_cold
     - merged
     - 2.860
     - 1.473
     - 0.407
     - −1.000 (1 missing)
     - −1.000 (2 missing)
   * - ff_cold
     - extracted
     - −0.036
     - −0.018
     - −0.006
     - −0.018
     - −0.035

With split halves the MOS capacitors leave the DNL at 0.007 LSB or less at
every centre and corner, as the reference paper reports for its 12-bit case.
Merged halves with an external mid-point show 2.9 LSB to 4.6 LSB at the
lower first-decision centre and 1.5 LSB to 2.4 LSB at the lower
second-decision centre, and miss codes at 0.675 V and 0.75 V. A ramp centred
on 0.6 V alone gives the merged case 0.41 LSB to 0.62 LSB, which at tt and
ff_cold lies inside the 0.5 LSB limit, so that ramp cannot tell the split
array from the merged one.

The extracted case shows 0.037 LSB or less at every centre and corner, and
0.029 LSB to 0.037 LSB at the first-decision centres. Its C1 falls short of C2
by 0.03 % (C–V study of the MOS capacitors, Section 3.1), so the radix of
every amplify phase is 1.9997 and not 2. The foreground calibration measures
C1/C2 and corrects the weights, but a ratio error also narrows the redundancy
window for the residues, so the column's array must hold C1 = C2 with its
wiring. The dense array holds it with balanced wiring, and its window edges
are those of the mos case (C–V study of the MOS capacitors, Section 6).

The table below gives the whole range, 0.3 V to 0.9 V overdriven by 4 LSB at
each end, from the same run (``make study`` at commit ea1d18e,
``build/study/ramp.txt``).

.. list-table::
   :header-rows: 1

   * - Corner
     - Case
     - Worst DNL
     - Worst INL
     - Missing codes
   * - tt
     - ideal
     - 0.000 LSB
     - 0.000 LSB
     - 0
   * - tt
     - mos
     - 0.048 LSB
     - −4.255 LSB
     - 0
   * - tt
     - merged
     - 3.995 LSB
     - −7.122 LSB
     - 5
   * - tt
     - extracted
     - −0.052 LSB
     - −4.241 LSB
     - 0
   * - ss_hot
     - mos
     - 0.058 LSB
     - −5.170 LSB
     - 0
   * - ss_hot
     - merged
     - 4.999 LSB
     - −8.693 LSB
     - 6
   * - ss_hot
     - extracted
     - 0.059 LSB
     - −5.156 LSB
     - 0
   * - ff_cold
     - mos
     - 0.036 LSB
     - −3.263 LSB
     - 0
   * - ff_cold
     - merged
     - 3.031 LSB
     - −5.430 LSB
     - 4
   * - ff_cold
     - extracted
     - −0.049 LSB
     - −3.250 LSB
     - 0

The MOS case bows by 3.3 LSB to 5.2 LSB of INL, because the code follows the
charge q(VIN) and not VIN. The extracted case keeps every code and bows within
0.014 LSB of the mos case, and the merged case misses 4 to 6 codes at every
corner. The unit test test_mos_bow_matches_the_charge_law holds the bow at
mid-range to the hand figure from the charge law, 3.92 LSB for a1 = 0.11/V
(``python3 -m pytest tests/test_loop.py`` passed at commit 3f455f3). The INL
stretch row of 2 LSB therefore needs the digital correction of the bow from the
fitted law.

4. Figures
----------

The DNL of every code inside each 60-point ramp at tt is drawn below, one
figure for each case, with the 0.5 LSB limit dashed. ``make study-figures``
drew them from ``build/study/ramp/dnl.csv`` of ``make study`` at commit
ea1d18e.

.. figure:: figures/ramp_ideal.svg

   Ideal capacitors.

.. figure:: figures/ramp_mos.svg

   MOS capacitors with split halves and C1 = C2.

.. figure:: figures/ramp_merged.svg

   MOS capacitors with the halves merged and an external 0.6 V mid-point.

.. figure:: figures/ramp_extracted.svg

   MOS capacitors as extracted, with C1/C2 = 0.9997.

5. Monte Carlo
--------------

The kit's Monte Carlo varies only the threshold of nfet_03v3_nvt, which barely
moves a capacitor held in inversion. ``coomcap.study.mismatch`` therefore moves
the C0 of each group by the mean of an error drawn for each of its units, with
a sigma of 0.58 % / sqrt(W·L). That is the kit's own oxide-thickness mismatch
constant for the 3.3 V oxide (sw_mm_tox_hv, 5.8e-3 of the oxide thickness, in
the kit's combined models), which the kit's nfet_03v3_nvt model leaves
commented out. The ``moscap_nvt`` unit of four fingers of W = 2.75 um and
L = 0.9 um has W·L = 9.9 um², so one unit has a sigma of 0.184 %, and C1a and
C1b of four units each differ by 0.130 % rms. The draws are made around the
mos case of tt, from one generator seeded with 1, for 30 samples.

The spread of the 30 samples is summarised below (``make study`` at commit
ea1d18e, ``build/study/montecarlo.txt``). The ratio and the split are taken at
S/D = 0.6 V, and the DNL is uncalibrated over the whole range. The mean and
the sigma (with n − 1) were computed from the 30 printed rows, and the least
and greatest are read from them.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
   * - C1/C2 − 1
     - +0.0081 %
     - 0.0764 %
     - −0.1315 %
     - +0.1691 %
   * - (C1a − C1b) / (C1/2)
     - +0.0018 %
     - 0.1090 %
     - −0.1884 %
     - +0.2330 %
   * - Worst DNL of the sample
     - +0.034 LSB
     - 0.212 LSB
     - −0.414 LSB
     - +0.393 LSB

The model gives 0.092 % for the sigma of C1/C2, that is 0.184 % × sqrt(2/8)
with eight units in C1 and eight in C2, and 0.130 % for the split, that is
0.184 % × sqrt(2/4), and the unit test test_draws_follow_the_unit_sigma holds
the drawn sigma of each group to its own figure over 4000 draws (passed at
commit 3f455f3 with the test above). The 30 samples here fall 1.3 standard
errors low on the ratio and 1.2 on the split, with the standard error of a
sigma from 30 samples taken as sigma / sqrt(58).

No sample misses a code before calibration. The worst, sample 12 at −0.414 LSB,
has C1/C2 − 1 of −0.1295 % and a split of −0.1884 %. The worst code of 23
samples is 135 or 393, the first-decision transitions, where the gain of the
first amplify phase and the mid-point that the two halves form enter the code
in full. The ratio sets most of the DNL. A least-squares fit of the signed
worst DNL on the ratio and the split, worked out from the same 30 rows, gives
2.6 LSB per % of C1/C2 − 1 and 0.11 LSB per % of split, and the ratio alone
accounts for 85 % of its variance. The calibration test needs samples that miss
codes, so it must also run at the reference's 12 bits, and the 9-bit case stays
in ``signoff/pending`` as a miss.

6. Not run
----------

The items below were not run in this study.

- The calibration model, which comes with the digital logic. Every figure
  above is uncalibrated.
- The DAC levels and trip points measured on an extracted column, which come
  with the linearity bench.
- Amplifier gain below 10⁹, its offset, and the parasitic at X. The loop takes
  them, and unit tests check them, but the ramps above hold them ideal.
