.. ----------------------------------------------------------------------------
.. kickback_study.rst
.. Comparator kickback, its cause and three remedies
.. ----------------------------------------------------------------------------

==========================
Comparator kickback study
==========================

1. Cause
--------

Each StrongARM latch of ``comparator_pair`` has its nfet_01v8_lvt input pair
(W = 2 um, L = 0.8 um, m = 4) directly on VIN, the amplifier output. Between
strobes the tail is off, the pair's sources float up to about VIN − Vth, and
the VIN device holds no channel. When STROBE rises the tail pulls the sources
to VSS, so a channel forms under the VIN gate and its charge is drawn from
VIN. The drains then fall from VDD and draw more charge through the
gate–drain overlap. OUT falls while the latch decides, so the threshold seen
on the real load moves up.

The hand estimate takes Cox = 8.3 fF/um² (toxe = 4.15 nm of nfet_01v8_lvt)
and 6.4 um² of gate per device. VIN drives one device in each comparator, so
106 fF of gate. With Vth near 0.42 V the overdrive at VIN = 0.60 V is
0.18 V, and the channel takes 106 fF × 0.18 V ≈ 19 fC. The drain overlap adds
about 2 × 8 um × 0.24 fF/um × 1.5 V ≈ 6 fC as the drains fall.
``benches/kickback_study.sp`` integrates the current into the pair's VIN over
the first 10 ns of the strobe. On the schematic at tt it gives 22.0 fC at
VIN = 0.60 V, 12.2 fC at 0.45 V, where the overdrive is nearly zero and the
overlap charge dominates, and 32.9 fC at 0.75 V. The 34.1 mV peak at 0.60 V
puts that charge on about 0.65 pF at OUT.

On the schematics at tt the present cell gives a peak kick of 23.1 mV to
53.6 mV and threshold shifts of +24.2 mV (VCL comparator) and +35.4 mV (VCH
comparator). ``comparator_kickback.sp`` gives 19.6 mV to 46.4 mV, +20.6 mV
and +29.2 mV on the extracted cells at tt.

2. Candidates
-------------

Candidates 1 and 2 put a static preamplifier ahead of each latch. It is a
pfet_01v8_lvt pair (W = 4 um, L = 1 um, m = 4) on a 1 uA pfet_01v8_lvt tail,
with nfet_01v8 diode loads (W = 0.5 um, L = 8 um, m = 2). Its outputs drive
the latch's input pair, crossed so that Q keeps its sense. A port IBIAS sinks
1 uA into an nfet_01v8 diode, and one mirror branch turns it into the gate
voltage BP of a pfet_01v8_lvt diode, which sets both tails, so the pair
draws 4 uA of static current by design, IBIAS included.
``benches/kickback_study_bias.sp`` gives a gain of 1.72 to 1.97 over the
three corners, at least 0.31 V across each tail (VCH comparator at ss_hot)
and 4.18 uA to 4.25 uA of static current. The input pair's gates sit on VIN
and conduct all the time, so the strobe no longer forms a channel under them.

- Candidate 1 keeps the latch's input pair at W = 2 um, L = 0.8 um, m = 4.
- Candidate 2 cuts it to W = 1 um, L = 1 um, m = 2, a third of the gate
  area, so the latch draws less charge from the preamplifier outputs and the
  preamplifier's gain takes its larger offset. It is
  ``doc/kickback_candidate.spice``.
- Candidate 3 keeps the present cell and adds a neutralising nfet_01v8_lvt
  per comparator (W = 2 um, L = 0.8 um, m = 2), its gate on VIN and its
  source and drain on STROBE. Its channel is present between strobes and
  returns its charge to VIN as STROBE rises, while the pair's channel forms.
  It draws no static current.

Two other preamplifiers were tried and dropped, both at tt. An
nfet_01v8_lvt pair with pfet_01v8_lvt diode loads left its tail at 78 mV
with VIN = 0.45 V, below its reference of 0.525 V, so its tail mirror was in
triode. Cross-coupled loads beside the diodes raised the gain to 4, but the
preamplifier then recovered too slowly from the bench's 51 mV pre-drive, and
the comparator gave the wrong decision at 1 mV of overdrive
(``kickback_study_offset.sp``). Neither design is kept, and the 78 mV comes
from a diagnostic transient outside the committed decks.

3. Results
----------

The figures below come from schematics at each row's corner:
``schematics/comparator_pair.spice`` for the present cell,
``doc/kickback_candidate.spice`` for candidate 2, and copies with the changes
of Section 2 for candidates 1 and 3. Peak kick, left step and threshold
shift come from ``benches/kickback_study.sp``, the nominal offset, decision
time and supply from ``benches/kickback_study_offset.sp``, and the input
capacitance from ``benches/kickback_study_cin.sp``. Mean ± 3 sigma comes from
``kickback_study_offset.sp`` at tt on the kit's tt_mm section, with
``.option seed`` 1 to 30 for the present cell and candidate 2 and 1 to 16 for
candidates 1 and 3. Offset and shift are the worse of the two comparators,
and supply is the mean current of the pair over one 200 ns strobe period,
IBIAS included. The present cell and candidate 3 have no IBIAS port, so they
ran in a wrapper that hangs IBIAS on a diode with IBCMP = 0. The study decks
printed the same rows as ``comparator_kickback.sp`` and ``comparator.sp`` for
the present cell at tt.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Peak kick, mV
     - Left, mV
     - Shift, mV
     - Offset, mV
     - Mean ± 3 sigma, mV
     - Decision, ns
     - Supply, uA
     - Input capacitance, fF
   * - present
     - tt
     - 53.6
     - 0.280
     - +35.4
     - −2.9
     - −21.2 to +18.7
     - 13.2
     - 4.09
     - 25
   * - present
     - ss_hot
     - 55.7
     - 0.345
     - +36.8
     - −3.1
     - not run
     - 12.4
     - 3.52
     - 25
   * - present
     - ff_cold
     - 50.7
     - 0.192
     - +33.4
     - −2.1
     - not run
     - 18.3
     - 5.50
     - 25
   * - 1, preamplifier
     - tt
     - 6.54
     - 0.004
     - +0.2
     - −0.1
     - −26.8 to +26.7
     - 6.7
     - 6.47
     - 58
   * - 1, preamplifier
     - ss_hot
     - 10.0
     - 0.008
     - 0.0
     - +0.1
     - not run
     - 7.1
     - 6.41
     - 60
   * - 1, preamplifier
     - ff_cold
     - 2.56
     - 0.002
     - −0.2
     - −0.1
     - not run
     - 6.4
     - 6.50
     - 55
   * - 2, preamplifier and small latch pair
     - tt
     - 0.52
     - 0.002
     - 0.0
     - +0.1
     - −24.4 to +26.4
     - 8.2
     - 6.22
     - 58
   * - 2, preamplifier and small latch pair
     - ss_hot
     - 1.36
     - 0.003
     - +0.2
     - +0.1
     - not run
     - 8.8
     - 6.15
     - 61
   * - 2, preamplifier and small latch pair
     - ff_cold
     - 0.21
     - 0.002
     - 0.0
     - −0.1
     - not run
     - 7.6
     - 6.26
     - 55
   * - 3, neutralising devices
     - tt
     - 29.3
     - 0.295
     - +4.2
     - −2.9
     - −19.8 to +16.4
     - 13.2
     - 4.08
     - 71
   * - 3, neutralising devices
     - ss_hot
     - 31.0
     - 0.373
     - +4.2
     - −3.1
     - not run
     - 12.4
     - 3.50
     - 70
   * - 3, neutralising devices
     - ff_cold
     - 27.4
     - 0.212
     - +3.6
     - −2.1
     - not run
     - 18.3
     - 5.48
     - 73

Candidate 2 is the only one inside the 5 mV budget for both the peak and the
shift at every corner. Its largest peak, 1.36 mV at ss_hot, comes at
VIN = 0.45 V when STROBE falls, where the VCH preamplifier is fully steered
and its tail lifts most. The full-size latch pair of candidate 1 kicks its
preamplifier outputs up by about 0.25 V when STROBE falls, which pushes the
input devices out of saturation and lifts their tails, so VIN moves by up to
10.0 mV at ss_hot.
Candidate 3 holds the shift inside 5 mV but leaves the peak near 30 mV,
because its charge returns at the strobe edge while the pair's charge
follows over the decision. Its cancellation is also a matter of size: the
same device with m = 4 gave a shift of −22.6 mV at tt
(``kickback_study.sp``).

The offset of candidate 2 stays inside the ±60 mV of comparator_offset, and
mean + 3 sigma lies 1.4 mV past the 25 mV design target. Its preamplifier
pair dominates, because pfet_01v8_lvt has twice the threshold mismatch
coefficient of nfet_01v8_lvt (10.9 mV·um against 5.5 mV·um). These figures
are pessimistic for devices with m > 1. The kit's mismatch term divides by
sqrt(W L mult) and an instance's m does not set mult, so one draw serves all
m fingers at the mismatch of a single finger. Over 40 seeds at tt,
``benches/kickback_study_mm.sp`` gave a VGS sigma of 4.83 mV for one
nfet_01v8_lvt finger of 2 um × 0.8 um, 4.68 mV for four of them as m = 4,
and 1.98 mV for one finger of 8 um × 0.8 um. With each input pair written as
one finger of the same area (W = 16 um for candidate 2, W = 8 um for the
present cell), 30 seeds at tt gave −15.6 mV to +17.0 mV for candidate 2 and
−12.3 mV to +9.1 mV for the present cell.

Candidate 2 adds 30 fF to 36 fF to OUT between strobes.
``benches/amplifier.sp`` on the schematic with CLOAD raised from 50 fF to
86 fF settled in 110.1 ns
instead of 98.5 ns at tt, 117.1 ns instead of 104.7 ns at ss_hot and
102.9 ns instead of 92.5 ns at ff_cold. Two of those six runs stopped with
"Timestep too small" at node ib_f at the 1.02 us stop time, after the
settling window. The extracted amplifier settled in 154.6 ns at ss_hot with
50 fF (``residue_amp.rst``), and the same 12 % would take it to about
173 ns against the 180 ns limit.

4. Recommendation
-----------------

Candidate 2 is the one to adopt. It brings the peak kick from 55.7 mV to
1.36 mV and the threshold shift from +36.8 mV to +0.2 mV, both at their
worst corners, leaves under 0.01 mV at the phase end, and decides at 1 mV
within 8.8 ns at ss_hot. It costs 4 uA of static current for the pair, an
IBIAS line of 1 uA from the column's bias generator, and up to 36 fF more on
OUT.

The rows below are added or changed. Those of one comparator are mirrored
for the other, as the present rows are, and the bias rows are shared.

.. list-table::
   :header-rows: 1

   * - Row
     - Devices
     - Note
   * - preamplifier pair
     - XA1, XA2: pfet_01v8_lvt, W = 4 um, L = 1 um, m = 4
     - ABBA pair primitive in an n-well ring, body on VDD
   * - preamplifier loads
     - XA3, XA4: nfet_01v8, W = 0.5 um, L = 8 um, m = 2
     - W is under the 1 um that ``tracks_fit`` needs for two tracks
   * - preamplifier tail
     - XA0: pfet_01v8_lvt, W = 4 um, L = 1 um, m = 2
     - one PMOS mirror row with XB2, shared by both comparators
   * - latch input pair
     - XM1, XM2: nfet_01v8_lvt, W = 1 um, L = 1 um, m = 2
     - plain rows like latch_on and latch_op, out of the pair ring
   * - bias
     - XB0, XB1: nfet_01v8, W = 4 um, L = 1 um, m = 2
     - one NMOS mirror row, shared by both comparators

``comparator_layout.py`` also needs the port IBIAS, the new devices in its
net table, and nfet_01v8 allowed for the loads and bias beside the output
latch.

Candidate 2 was adopted as ``comparator_pair`` with one change: its latch
input pair shares one row, whose three S/D tracks need W = 1.4 um. The
extracted figures of the adopted cell are in Comparator pair, Sections 4 and
5.

5. Not run
----------

The items below were not run.

- Layout and extraction of any candidate, so every candidate figure is
  schematic.
- Mismatch at ss_hot and ff_cold, and more than 16 seeds for candidates 1
  and 3.
- The kick on VCL and VCH, which are ideal sources in every deck.
- Recovery of the preamplifier from a full-range VIN step just before the
  strobe, beyond the decision bench's 51 mV pre-drive.
- The amplifier with the candidate as its real load, or on the extracted
  amplifier. Only CLOAD was raised.
- IBIAS from the column's bias generator and its corner spread, and the
  preamplifier's noise.
- The ss_hot and ff_cold runs with the corner's resistor and capacitor
  files. The runs above took the kit's ss and ff sections, which hold
  nominal resistors and capacitors, while the sign-off takes high ones at
  ss_hot and low ones at ff_cold. ``coomcap.corners`` now swaps them in as
  the sign-off does, and the study has not been run again since.
