.. ----------------------------------------------------------------------------
.. kickback_study.rst
.. Comparator kickback, its cause and three remedies
.. ----------------------------------------------------------------------------

==========================
Comparator kickback study
==========================

1. Cause
--------

This study concerns the first build of ``comparator_pair``, whose schematic
it took at commit b1d4785. That comparator was replaced by the preamplified
``comparator_pair`` of today when commit 7e37310 adopted candidate 2 of
Section 2. Each StrongARM latch of the first build has its nfet_01v8_lvt
input pair (W = 2 um, L = 0.8 um, m = 4) directly on VIN, the amplifier
output. Between strobes the tail is
off, the pair's sources float up to about VIN − Vth, and the VIN device holds
no channel. When STROBE rises the tail pulls the sources to VSS, so a channel
forms under the VIN gate and its charge is drawn from VIN. The drains then
fall from VDD and draw more charge through the gate–drain overlap. OUT falls
while the latch decides, so the threshold seen on the real load moves up.

The hand estimate takes Cox = 8.3 fF/um² (toxe = 4.15 nm of nfet_01v8_lvt)
and 6.4 um² of gate per device. VIN drives one device in each comparator, so
106 fF of gate. With Vth near 0.42 V the overdrive at VIN = 0.60 V is
0.18 V, and the channel takes 106 fF × 0.18 V ≈ 19 fC. The drain overlap adds
about 2 × 8 um × 0.24 fF/um × 1.5 V ≈ 6 fC as the drains fall.
``benches/kickback_study.sp`` integrates the current into the pair's VIN over
the first 10 ns of the strobe. On the schematics at tt it gives 22.0 fC at
VIN = 0.60 V, 12.2 fC at 0.45 V, where the overdrive is nearly zero and the
overlap charge dominates, and 32.9 fC at 0.75 V. The 34.1 mV peak at 0.60 V
puts that charge on about 0.65 pF at OUT.

In the same run the first build gives a peak kick of 23.1 mV to 53.6 mV over
the five levels and threshold shifts of +24.2 mV (VCL comparator) and
+35.4 mV (VCH comparator). This run, like every study run of Sections 1 to
3, was made at commit 2c2e47b as Section 3 describes. On the extracted cells
at tt the first build gave 46.4 mV and +29.2 mV in the kickback bench
(Comparator pair, Section 5).

2. Candidates
-------------

Candidates 1 and 2 put a static preamplifier ahead of each latch. It is a
pfet_01v8_lvt pair (W = 4 um, L = 1 um, m = 4) on a 1 uA pfet_01v8_lvt tail,
with nfet_01v8 diode loads (W = 0.5 um, L = 8 um, m = 2). Its outputs drive
the latch's input pair, crossed so that Q keeps its sense. A port IBIAS sinks
1 uA into an nfet_01v8 diode, and one mirror branch turns it into the gate
voltage BP of a pfet_01v8_lvt diode, which sets both tails, so the pair
draws 4 uA of static current by design, IBIAS included.
``benches/kickback_study_bias.sp`` on candidate 2 gives a gain of 1.72 to
1.97 over the three corners, at least 0.31 V across each tail (VCH
comparator at ss_hot) and 4.18 uA to 4.25 uA of static current. The input
pair's gates sit on VIN and conduct all the time, so the strobe no longer
forms a channel under them.

- Candidate 1 keeps the latch's input pair at W = 2 um, L = 0.8 um, m = 4.
- Candidate 2 cuts it to W = 1 um, L = 1 um, m = 2, a third of the gate
  area, so the latch draws less charge from the preamplifier outputs and the
  preamplifier's gain takes its larger offset. It is
  ``doc/kickback_candidate.spice``.
- Candidate 3 keeps the first build and adds a neutralising nfet_01v8_lvt
  per comparator (W = 2 um, L = 0.8 um, m = 2), its gate on VIN and its
  source and drain on STROBE. Its channel is present between strobes and
  returns its charge to VIN as STROBE rises, while the pair's channel forms.
  It draws no static current.

Two other preamplifiers were tried at tt and dropped. An nfet_01v8_lvt pair
with pfet_01v8_lvt diode loads left its tail mirror in triode with VIN
below VCL. Cross-coupled loads beside the diodes raised the gain, but the
preamplifier then recovered too slowly from the decision bench's 51 mV
pre-drive to decide at 1 mV of overdrive. Neither netlist was committed and
neither run was kept, so no figure of either design is given here.

3. Results
----------

Each study run of Sections 1 to 3 is one ngspice batch run of a study deck
at commit 2c2e47b, made from the project's root. The run file is the
deck's title line, the corner's model lines, the cell lines and the rest of
the deck::

   { head -n 1 $DECK
     python3 -c 'import sys; from coomcap.sim import corners; print(corners.header(sys.argv[1]))' $CORNER
     printf '%s\n' "$@"
     tail -n +2 $DECK; } > run.sp
   ngspice -b run.sp

Here ``"$@"`` holds the cell lines, and ``coomcap.sim.corners`` gives each
corner the resistor and capacitor files that the sign-off takes. A mismatch
run replaces the python line with four lines: ``.lib
$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm``,
``.option seed=N``, ``.temp 27`` and ``.param vdd = 1.500``.

The cell lines of each cell are listed below. ``kickback_study.sp`` takes
``.include schematics/residue_amp.spice`` and ``.include
schematics/cap_array.spice`` ahead of them, and ``kickback_study_mm.sp``
takes none, because it places the kit's devices itself. The sections of
``benches/kickback_study_cells.spice`` give the first build and candidate 3
an IBIAS port that is tied to VDD, so the deck's 1 uA IBCMP source
circulates inside the cell and adds nothing to the supply rows.

.. list-table::
   :header-rows: 1

   * - Cell
     - Cell lines
   * - first build
     - ``.lib benches/kickback_study_cells.spice first_build``
   * - candidate 1
     - ``.lib benches/kickback_study_cells.spice candidate1``
   * - candidate 2
     - ``.include doc/kickback_candidate.spice``
   * - candidate 3
     - ``.lib benches/kickback_study_cells.spice candidate3``
   * - candidate 3 with m = 4 neutralising devices
     - ``.lib benches/kickback_study_cells.spice candidate3_m4``
   * - first build, input pair as one finger (W = 8 um)
     - ``.lib benches/kickback_study_cells.spice first_build_one_finger``
   * - candidate 2, preamplifier pair as one finger (W = 16 um)
     - ``.lib benches/kickback_study_cells.spice candidate2_one_finger``

Peak kick, left step and threshold shift come from
``benches/kickback_study.sp``, the nominal offset, decision time and supply
from ``benches/kickback_study_offset.sp``, and the input capacitance from
``benches/kickback_study_cin.sp``, each at the row's corner. Mean ± 3 sigma
comes from ``kickback_study_offset.sp`` at tt on the kit's tt_mm section,
with ``.option seed`` 1 to 30, and is taken over the 60 thresholds of both
comparators. Offset and shift are the worse of the two comparators, and the
threshold searches step by 0.2 mV. Supply is the mean current of the pair
over the first 200 ns strobe period, IBIAS included, the larger of the
deck's two transients. The input capacitance is the largest of the three
levels of VIN.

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
   * - first build
     - tt
     - 53.6
     - 0.280
     - +35.4
     - −2.9
     - −20.2 to +17.0
     - 13.2
     - 4.09
     - 25
   * - first build
     - ss_hot
     - 53.6
     - 0.313
     - +35.2
     - −3.1
     - not run
     - 12.4
     - 3.52
     - 25
   * - first build
     - ff_cold
     - 52.7
     - 0.190
     - +35.0
     - −2.1
     - not run
     - 18.3
     - 5.50
     - 25
   * - 1, preamplifier
     - tt
     - 6.54
     - 0.0036
     - +0.2
     - −0.1
     - −23.3 to +25.0
     - 6.7
     - 6.47
     - 58
   * - 1, preamplifier
     - ss_hot
     - 9.62
     - 0.0074
     - 0.0
     - +0.1
     - not run
     - 7.1
     - 6.41
     - 60
   * - 1, preamplifier
     - ff_cold
     - 2.66
     - 0.0019
     - −0.2
     - −0.1
     - not run
     - 6.4
     - 6.50
     - 55
   * - 2, preamplifier and small latch pair
     - tt
     - 0.52
     - 0.0022
     - 0.0
     - +0.1
     - −24.4 to +26.4
     - 8.2
     - 6.22
     - 58
   * - 2, preamplifier and small latch pair
     - ss_hot
     - 1.30
     - 0.0039
     - +0.2
     - +0.1
     - not run
     - 8.8
     - 6.15
     - 61
   * - 2, preamplifier and small latch pair
     - ff_cold
     - 0.22
     - 0.0015
     - −0.2
     - −0.1
     - not run
     - 7.6
     - 6.26
     - 55
   * - 3, neutralising devices
     - tt
     - 29.4
     - 0.295
     - +4.2
     - −2.9
     - −21.0 to +18.1
     - 13.3
     - 4.08
     - 71
   * - 3, neutralising devices
     - ss_hot
     - 29.6
     - 0.379
     - +4.0
     - −3.1
     - not run
     - 12.4
     - 3.50
     - 70
   * - 3, neutralising devices
     - ff_cold
     - 28.6
     - 0.211
     - +4.0
     - −2.1
     - not run
     - 18.3
     - 5.48
     - 73

Candidate 2 is the only one inside the 5 mV budget for both the peak and the
shift at every corner. Its largest peak, 1.30 mV at ss_hot, comes at
VIN = 0.45 V just after STROBE falls, where the VCH preamplifier is fully
steered. Candidate 1 differs from candidate 2 only in its full-size latch
pair, and its peaks come at the same edge and level, up to 9.62 mV at
ss_hot, so the larger pair's charge reaches VIN through the preamplifier.
Candidate 3 holds the shift inside 5 mV but leaves the peak near 30 mV,
because its charge returns at the strobe edge while the pair's charge
follows over the decision. Its cancellation is also a matter of size, since
the same device with m = 4 gave a shift of −22.6 mV at tt
(``kickback_study.sp``).

The offset of candidate 2 stays inside the ±60 mV of comparator_offset, and
mean + 3 sigma lies 1.4 mV past the 25 mV design target. Taken as the
sign-off row takes it, the worse comparator of each seed, the same 30 seeds
give −29.6 mV to +35.5 mV. Its preamplifier pair dominates, because the kit
gives pfet_01v8_lvt twice the threshold mismatch coefficient of
nfet_01v8_lvt, 10.9 mV·um against 5.5 mV·um (sw_mm_vth0 as read from the
kit's ``continuous/models_global.spice``). These figures are pessimistic for
devices with m > 1. The kit's mismatch term divides by sqrt(W L mult) and an
instance's m does not set mult, so one draw serves all m fingers at the
mismatch of a single finger. Over seeds 1 to 40 on tt_mm,
``benches/kickback_study_mm.sp`` gave a VGS sigma of 4.83 mV for one
nfet_01v8_lvt finger of 2 um × 0.8 um, 4.68 mV for four of them as m = 4,
and 1.98 mV for one finger of 8 um × 0.8 um. With each input pair written as
one finger of the same area, 30 seeds at tt gave −15.6 mV to +17.0 mV for
candidate 2 and −12.4 mV to +8.9 mV for the first build.

Candidate 2 adds 31 fF to 36 fF to OUT between strobes over the corners,
against the first build at VIN = 0.75 V. The amplifier bench's CLOAD, which
stands for the comparators and switches, was raised from 50 fF to 86 fF when
candidate 2 was adopted. In the sign-off run of commit 4a5c8e6
(``signoff run signoff/column.toml``, run by ``make``) the extracted
amplifier settles in 167.1 ns at ss_hot with that load, against the 180 ns
limit (Residue amplifier, Section 4).

4. Recommendation
-----------------

Candidate 2 is the one to adopt. It brings the peak kick from 53.6 mV to
1.30 mV and the threshold shift from +35.4 mV to +0.2 mV, both at their
worst corners, leaves under 0.01 mV at the phase end, and decides at 1 mV
within 8.8 ns at ss_hot. It costs 4 uA of static current for the pair, an
IBIAS line of 1 uA from the column's bias generator, and up to 36 fF more on
OUT.

The rows below are added or changed. Those of one comparator are mirrored
for the other, as the first build's rows are, and the bias rows are shared.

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

``coomcap.blocks.comparator`` also needs the port IBIAS, the new devices in
its net table, and nfet_01v8 allowed for the loads and bias beside the output
latch.

Candidate 2 was adopted as ``comparator_pair`` at commit 7e37310, and commit
c8e5e2b made one change to it. Its latch input pair shares one row, whose
three S/D tracks need W = 1.4 um. The extracted figures of the adopted cell
are in Comparator pair, Sections 4 and 5.

5. Not run
----------

The items below were not run.

- Layout and extraction of any candidate, so every candidate figure is
  schematic.
- Mismatch at ss_hot and ff_cold.
- The kick on VCL and VCH, which are ideal sources in every deck.
- Recovery of the preamplifier from a full-range VIN step just before the
  strobe, beyond the decision bench's 51 mV pre-drive.
- The amplifier's settling with the comparators as its real load. The
  amplifier bench holds a CLOAD of 86 fF in their place.
- IBIAS from the column's bias generator and its corner spread, and the
  preamplifier's noise.
- The two dropped preamplifiers of Section 2, whose netlists were not kept.
- The amplifier bench on the schematic with the raised CLOAD. Section 3
  takes the settling from the sign-off run on the extracted amplifier.
