.. ----------------------------------------------------------------------------
.. ramp_study.rst
.. Behavioural loop, 60-point ramps and Monte Carlo
.. ----------------------------------------------------------------------------

==============================
Ramp study of the cyclic loop
==============================

1. Design
---------

``coomcap.loop`` models the column's conversion in the charge domain. It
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
at VX = 1.30 V with the body at ground (C–V study of the MOS capacitors,
Section 3.1). The amplifier has a gain of 10⁹ and clips at 0.1 V and 1.4 V,
the comparators trip at 0.525 V and 0.675 V, and the decoding uses the ideal
weights, because the calibration model comes with the digital logic.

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
     - the three fitted laws as they are, C1/C2 = 1.0385 at tt
     - C1a on VRH, C1b on VRL

Each ramp has 60 points in 1 LSB steps, centred on the five inputs at which a
first or second decision changes: 0.45 V and 0.75 V (D1), 0.525 V and 0.675 V
(D2), and 0.6 V.

3. Results
----------

The worst DNL over the codes inside each 60-point ramp is given below, with
the count of ramp points whose code does not step by exactly one
(``make study`` at commit d0c6275, ``build/study/ramp.txt``). Linear
capacitors give 0.000 LSB at every centre, so their rows are left out.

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
     - 3.713
     - 1.898
     - 0.465
     - −1.000 (1 missing)
     - −1.000 (3 missing)
   * - tt
     - extracted
     - 4.285
     - 2.151
     - 0.534
     - 2.216
     - 4.421
   * - ss_hot
     - mos
     - 0.002
     - 0.003
     - 0.005
     - 0.006
     - 0.007
   * - ss_hot
     - merged
     - 4.546
     - 2.360
     - −0.611
     - −1.000 (1 missing)
     - −1.000 (4 missing)
   * - ss_hot
     - extracted
     - 4.263
     - 2.155
     - 0.540
     - 2.152
     - 4.233
   * - ff_cold
     - mos
     - 0.001
     - 0.002
     - 0.003
     - 0.004
     - 0.005
   * - ff_cold
     - merged
     - 2.868
     - 1.477
     - 0.408
     - −1.000 (1 missing)
     - −1.000 (2 missing)
   * - ff_cold
     - extracted
     - 4.168
     - 2.087
     - 0.496
     - 2.083
     - 4.119

With split halves the MOS capacitors leave the DNL at 0.007 LSB or less at
every centre and corner, as the reference paper reports for its 12-bit case.
Merged halves with an external mid-point show 2.9 LSB to 4.5 LSB at the
first-decision centres and 1.5 LSB to 2.4 LSB at the lower second-decision
centre, and miss codes at 0.675 V and 0.75 V. A ramp centred on 0.6 V alone
gives the merged case 0.41 LSB to 0.61 LSB, which at tt and ff_cold lies
inside the 0.5 LSB limit, so that ramp cannot tell the split array from the
merged one.

The extracted case shows 4.1 LSB to 4.4 LSB at the first-decision centres. Its
C1 is 3.9 % larger than C2 (C–V study of the MOS capacitors, Section 3.1), so
the radix of every amplify phase is 2.04 and not 2. The foreground calibration
measures C1/C2 and corrects the weights, but a ratio error also narrows the
redundancy window for the residues, so the column's array must hold C1 = C2
with its wiring. The arrays were redrawn after this run with balanced wiring
(C1/C2 = 0.9997 at tt, Split MOS-capacitor arrays, Section 4), and the ramps
were not run again on them.

The table below gives the whole range, 0.3 V to 0.9 V overdriven by 4 LSB at
each end, from the same run.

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
     - −4.25 LSB
     - 0
   * - tt
     - merged
     - 3.99 LSB
     - −7.11 LSB
     - 5
   * - tt
     - extracted
     - 4.70 LSB
     - −6.95 LSB
     - 0
   * - ss_hot
     - mos
     - 0.058 LSB
     - −5.14 LSB
     - 0
   * - ff_cold
     - mos
     - 0.036 LSB
     - −3.27 LSB
     - 0

The MOS case bows by 3.3 LSB to 5.1 LSB of INL, because the code follows the
charge q(VIN) and not VIN. A unit test holds the bow at mid-range to the hand
figure from the charge law, 3.92 LSB for a1 = 0.11/V. The INL stretch row of
2 LSB therefore needs the digital correction of the bow from the fitted law.

4. Figures
----------

The DNL of every code inside each 60-point ramp at tt is drawn below, one
figure for each case, with the 0.5 LSB limit dashed.

.. figure:: figures/ramp_ideal.svg

   Ideal capacitors.

.. figure:: figures/ramp_mos.svg

   MOS capacitors with split halves and C1 = C2.

.. figure:: figures/ramp_merged.svg

   MOS capacitors with the halves merged and an external 0.6 V mid-point.

.. figure:: figures/ramp_extracted.svg

   MOS capacitors as extracted, with C1/C2 = 1.0385.

5. Monte Carlo
--------------

The kit's Monte Carlo varies only the threshold of nfet_03v3_nvt, which
barely moves a capacitor held in inversion. ``coomcap.mismatch`` therefore
moves the C0 of each group by the mean of an error drawn for each of its
units, with a sigma of 0.58 % / sqrt(W·L), the kit's own oxide-thickness
mismatch constant for the 3.3 V oxide. The ``moscap_nvt`` unit has
W·L = 8.1 um², so one unit has a sigma of 0.204 %, and C1a and C1b of five
units each differ by 0.129 % rms. The draws are made around the mos case of
tt, from one generator seeded with 1, for 30 samples.

The spread of the 30 samples is summarised below (``make study`` at commit
d0c6275, ``build/study/montecarlo.txt``). The ratio and the split are taken at
S/D = 0.6 V, and the DNL is uncalibrated over the whole range.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean
     - Sigma
     - Least
     - Greatest
   * - C1/C2 − 1
     - +0.024 %
     - 0.061 %
     - −0.101 %
     - +0.135 %
   * - (C1a − C1b) / (C1/2)
     - +0.022 %
     - 0.122 %
     - −0.188 %
     - +0.273 %
   * - Worst DNL of the sample
     - +0.093 LSB
     - 0.200 LSB
     - −0.351 LSB
     - +0.379 LSB

The model gives 0.091 % for the sigma of C1/C2 and 0.129 % for the split, and
a unit test holds the drawn sigma of each group to its own figure over 4000
draws. The 30 samples here fall 2.5 standard errors low on the ratio.

No sample misses a code before calibration. The worst, sample 9 at 0.379 LSB,
has a split of 0.273 %, and the largest errors sit at codes 135 and 393, the
first-decision transitions, where the mid-point that the two halves form enters
the code in full. The calibration test needs samples that miss codes, so it
must also run at the reference's 12 bits, and the 9-bit case stays in
``signoff/pending`` as a miss.

6. Not run
----------

The items below were not run in this study.

- The calibration model, which comes with the digital logic. Every figure
  above is uncalibrated.
- The DAC levels and trip points measured on an extracted column, which come
  with the linearity bench.
- Amplifier gain below 10⁹, its offset, and the parasitic at X. The loop takes
  them, and unit tests check them, but the ramps above hold them ideal.
- The ss_hot and ff_cold runs with the corner's resistor and capacitor
  files. The runs above took the kit's ss and ff sections, which hold
  nominal resistors and capacitors, while the sign-off takes high ones at
  ss_hot and low ones at ff_cold. ``coomcap.corners`` now swaps them in as
  the sign-off does, and the study has not been run again since.
