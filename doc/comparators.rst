.. ----------------------------------------------------------------------------
.. comparators.rst
.. Datasheet of the column's comparator pair
.. ----------------------------------------------------------------------------

================
Comparator pair
================

1. Design
---------

``comparator_pair`` holds the two comparators of the 1.5-bit decision. One
compares VIN, the amplifier output, with VCL = 0.525 V and the other with
VCH = 0.675 V. Both evaluate while STROBE is high, at mid-phase of the H and
S phases.

Each comparator is a static preamplifier followed by a StrongARM latch and an
output latch that holds the decision until the next strobe. The preamplifier
is a pfet_01v8_lvt pair (W = 4 um, L = 1 um, m = 4) on a 1 uA tail, with
nfet_01v8 diode loads (W = 0.5 um, L = 8 um, m = 2), for a gain of 1.72 to
1.97 over the corners on the schematic (Section 4). Its gates conduct all the
time, so the strobe forms no channel under them, and the latch draws the
charge of its own input pair (nfet_01v8_lvt, W = 1.4 um, L = 1 um, m = 2) from
the preamplifier outputs, not from VIN. A PMOS pair keeps its tail out of
triode at VCL. IBIAS sinks 1 uA into an nfet_01v8 diode, and one mirror branch
sets BP, the gate of both tails, so the cell draws 4 uA of static current by
design, IBIAS included, and 4.19 uA to 4.25 uA on the schematic (Section 4).
The latch devices and the output latch are those of the first build, whose
input pair sat on VIN directly (Section 5). The two comparators have the same
sizes, which are read from ``schematics/comparator_pair.spice`` by instance
name.

2. Ports
--------

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - VIN
     - input, the amplifier output (0.28 V to 0.92 V)
   * - VCL, VCH
     - reference inputs, 0.525 V and 0.675 V
   * - STROBE
     - evaluates while high
   * - QL, QH
     - held decisions, high when VIN is above VCL or VCH
   * - IBIAS
     - bias input, sinks 1 uA
   * - VDD, VSS
     - supply, guard rings and wells

3. Layout
---------

The cell is 38.8 um wide and 70.0 um tall, the bounding box of the GDS that
``make`` drew at commit 4a5c8e6, and the sign-off run of Section 4 gives it
2716.7 um². Its bands are stacked from the top, each holding a row of the VCL
comparator left of the centre line and the same row of the VCH comparator
right of it, NMOS in P+ rings on VSS and PMOS in N+ rings on VDD. The latch
rows come first, then the diode loads, the two preamplifier pairs, the NMOS
bias mirror and the PMOS tail row. Each preamplifier pair is drawn with the
common-centroid pair primitive in ABBA order, in its own N-well ring, the two
rings sharing the side on the centre line. The latch input pair shares one
row, so W = 1.4 um, where its three S/D tracks fit. Nets between bands run on
met3 risers, those of the VCH comparator the mirror image of those of the VCL
one, and BP, IBIAS and STROBE on risers near the centre line. The tail row
holds XB2 between the two tails, so that BP joins all three on one gate line.

4. Characteristics
------------------

The comparator bench (``benches/comparator.sp``, post script
``benches/comparator_post.py``, logic in ``coomcap.sim.comparator``) finds each
threshold inside one run, one strobe per step, so each mismatch sample keeps
its own offset. The search steps out from zero by 12.8 mV, doubling each
time, until the decision flips, and then bisects to a 0.2 mV bracket. Every
step lies on the grid of an eleven-step bisection over ±204.8 mV, so the
bracket is the one that such a bisection finds, in eight or nine transients
for the thresholds of this cell instead of eleven. A search that finds no
flip inside ±204.8 mV says so, and the run fails. VIN comes from an ideal
source here. offset_mv is the worse of the two comparators, with its sign.
decision_ns is the time from the strobe edge to the held output's 50 % point
at 1 mV of overdrive, the slower of the two comparators and of both
directions, and supply_ua the mean supply current of one ``comparator_pair``
(both comparators and the 1 uA of IBIAS) at a 5 MHz strobe with 50 % duty.
Only the run without mismatch measures decision_ns and supply_ua.

Each search step is a fresh transient, and its held output is read 25 ns
after the strobe edge. The two transients of decision_ns end 25 ns after
their second strobe, so a comparator whose decision is not held by then
fails the run without mismatch. The held outputs are held low while each
operating point is solved, as an earlier decision below the reference leaves
them. The search runs at trtol 14 and the decision transients at the default
of 7. A bisection of 17 steps on the extracted cell at the three corners,
without mismatch and in samples 1 and 2, moved each threshold by 0.016 mV or
less at trtol 14 against trtol 7 (``search_steps = 17`` in copies of the run
folders of ``signoff sim signoff/column.toml comparator --corner
tt,ss_hot,ff_cold --samples 30`` at commit f50d59e).

Up to commit 5b83c93 a nodeset steered the held outputs instead, and it did
not always hold them. In the sign-off run made by ``make`` at commit 0e4b0b5
the operating point settled on the held outputs' metastable point in 235 of
the 343 transients at ff_cold and in none at tt and ss_hot, and on the
schematic in 37 of 39 transients (the deck of 5b83c93 in the folders of
``signoff sim signoff/column.toml comparator --schematic --corner
tt,ss_hot,ff_cold --samples 0`` at commit f50d59e). That run gave +8.3 mV for
the VCL comparator at ff_cold, −6.1 mV to +23.2 mV for the offset, 9.0 ns for
decision_ns and 7.02 uA for supply_ua there, against the figures below, and
the same figures at tt and ss_hot. On the schematic the state of the held
outputs moves each threshold by 0.6 mV to 1.2 mV.

The search was checked against a second simulation. On the schematic at tt,
20 mV in series with both search inputs moved both found thresholds by
−20.0 mV, and 120 mV moved them by −120.0 mV, in runs of
``coomcap.sim.comparator.simulate`` by ``tests/test_comparator.py`` at commit
f65a7c3, which holds each move to 1 mV. A shift of −250 mV puts both
thresholds past the search range, and the run fails.

The CPU of one run is given below. The run folders of two ``.ci/run`` on
clean clones, one at commit 5b83c93 with the earlier deck and one at commit
e73d3b0, were copied and each run was timed with ``/usr/bin/time``, six at a
time on six cores of one host, each run beside its twin of the other deck.
On that host the earlier deck took 21.9 s a run over its 93 runs, where the
CI measurement that set the budget of 12 s a run found about 17 s, so the
host runs about 1.3 times slower than that machine.

.. list-table::
   :header-rows: 1

   * - CPU per run (s)
     - earlier deck
     - this deck
   * - mismatch sample, mean of 90 (least to greatest)
     - 21.8 (16.1 to 30.3)
     - 11.7 (8.2 to 14.1)
   * - without mismatch, mean of 3 (least to greatest)
     - 27.3 (25.3 to 29.9)
     - 17.0 (15.0 to 18.7)
   * - all 93 runs, total
     - 2042
     - 1100

The bench takes 0.54 of the earlier deck's CPU. Its mean of 11.8 s a run
meets the 12 s a run of the CI budget on this host, but the three runs
without mismatch take 15.0 s to 18.7 s, about 11.6 s to 14.5 s on the
machine of the budget, because their two decision transients cost about
5 s. They are listed in ``signoff/pending``.

The figures below come from ``.ci/run`` on a clean clone at commit e73d3b0,
held to two cores (``build/signoff/column/spec/comparator/``, values in
``spec/values.csv``), on the extracted cell. The offset is mean ± 3 sigma of
30 mismatch samples at each corner. The nominal offsets, decision_ns and
supply_ua are printed by the post script of each corner's run without
mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - offset_mv, mean ± 3 sigma of 30 samples
     - −6.3 to +23.0
     - −8.0 to +23.9
     - −6.3 to +23.0
   * - offset, VCL comparator, no mismatch (mV)
     - +8.5
     - +8.3
     - +8.5
   * - offset, VCH comparator, no mismatch (mV)
     - +3.1
     - +2.9
     - +3.3
   * - decision_ns
     - 9.8
     - 10.6
     - 9.1
   * - supply_ua
     - 8.86
     - 8.30
     - 9.73

The offset holds the ±60 mV of comparator_offset, and mean + 3 sigma stays
inside the 25 mV design target by 1.1 mV at ss_hot. About +8.5 mV of it is
fixed offset of the VCL comparator, and about +3 mV of the VCH one, which
the schematic does not have.

The schematic figures below were run at commit 2c2e47b, whose
``comparator_pair`` is that of commit 4a5c8e6. The preamplifier gain is the
differential output over 2 mV of input with STROBE low, and the static
current that of one cell with STROBE low once a strobe has set its held
outputs, IBIAS included. Both come from ``benches/kickback_study_bias.sp``
with ``schematics/comparator_pair.spice``, run as Comparator kickback study,
Section 3, describes. The nominal offsets come from ``signoff sim
signoff/column.toml comparator --schematic --corner tt,ss_hot,ff_cold
--samples 0`` at commit cdedc1b, whose deck holds the held outputs low in
each operating point, and are found to the search's 0.2 mV.

.. list-table::
   :header-rows: 1

   * - Figure, schematic
     - tt
     - ss_hot
     - ff_cold
   * - preamplifier gain, VCL comparator
     - 1.88
     - 1.96
     - 1.76
   * - preamplifier gain, VCH comparator
     - 1.86
     - 1.97
     - 1.72
   * - static current (uA)
     - 4.23
     - 4.19
     - 4.25
   * - offset, VCL comparator, no mismatch (mV)
     - −1.1
     - −1.3
     - −0.7
   * - offset, VCH comparator, no mismatch (mV)
     - −1.1
     - −1.3
     - −0.7

The wiring capacitors of the extracted netlist of the sign-off run
(``build/signoff/column/netlists/comparator_pair.spice``) were summed on each
latch node. The VCL latch is unequal, with 10.5 fF on P against 8.8 fF on N
and 17.6 fF on ON against 15.7 fF on OP, while the two halves of the VCH
latch differ by less than 0.4 fF. The risers chosen near the centre line
lengthen the met2 tracks on one side, which is the likely cause of the VCL
comparator's offset. The offset of the VCH comparator is not explained by
these sums and has not been traced, and neither offset has been mended.

The schematic writes each device as one line with its m, and the kit then
draws one mismatch value for all of its fingers, so a schematic mismatch run
shows the spread of a single finger. The extracted netlist holds one device
per finger, as the silicon does, and its spread is the one held by the row.
Comparator kickback study, Section 3, gives the measurement.

5. Kickback
-----------

The kickback bench (``benches/comparator_kickback.sp``, same post script)
places the comparator pair on the extracted ``residue_amp`` and
``cap_array`` in the S-phase configuration of the column, with C2 from OUT to
the summing node and C1 from OUT to a gate node held at VX. A DC servo holds
OUT at 0.45, 0.525, 0.6, 0.675 and 0.75 V in turn. Each transient is one
200 ns phase, STROBE rises at mid-phase and stays high for 50 ns, and C1
samples OUT at the phase end. The bench prints three figures:

- kickback_mv, the largest move of OUT from the strobe edge to the phase end,
- kick_left_mv, the move of OUT still left at the phase end,
- kick_shift_mv, the shift of each threshold found on OUT against the same
  comparators on an ideal source, searched in the same transients, the worse
  of the two with its sign.

The table below compares the first build, a StrongARM latch with its
input pair (W = 2 um, L = 0.8 um, m = 4) on VIN, from ``.ci/run`` on a clean
clone of commit 68e936a held to two cores, with the present cell from the
run of Section 4. Both are extracted.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - kickback_mv, first build
     - 46.4
     - 45.2
     - 46.3
   * - kickback_mv
     - 0.93
     - 1.46
     - 0.75
   * - kick_left_mv, first build
     - 0.11
     - 0.14
     - 0.15
   * - kick_left_mv
     - 0.02
     - 0.10
     - 0.01
   * - kick_shift_mv, first build
     - +29.2
     - +28.4
     - +29.0
   * - kick_shift_mv
     - 0.0
     - +0.2
     - 0.0

In the first build the channel that forms under the VIN device when the tail
turns on drew its charge from VIN. A hand estimate at OUT = 0.75 V takes the
gate of that device (6.4 um²) at about 8.3 fF/um² and an overdrive of about
0.3 V, which gives about 16 fC per comparator. On the 0.46 pF of C1 and the
amplifier's XCC alone this is about 70 mV for the pair, and on 0.71 pF with
C2 as well about 45 mV, which brackets the 46 mV simulated. The kick pulled
VIN down while the comparators evaluated and moved both thresholds up by up
to 29 mV. With the preamplifier, VIN sees only gates in saturation, and the
latch's smaller pair takes its charge from the preamplifier outputs. The
rows kick_peak, kick_left and kick_shift hold all three figures under the
5 mV budget for kickback and charge injection (coomcap column ADC
architecture, Section 8.2).

Between strobes the cell presents 50.0 fF to 60.5 fF at VIN on the
schematic, over the corners and VIN = 0.45 V to 0.75 V, against 24.3 fF to
25.0 fF for the first build, so it adds up to 36 fF to OUT
(``benches/kickback_study_cin.sp`` at commit 2c2e47b, run as Comparator
kickback study, Section 3, describes). The amplifier bench's CLOAD, which
stands for the comparators and switches, was raised from 50 fF to 86 fF at
commit 7e37310, and settle_ns is 145.6, 167.1 and 126.9 ns at tt, ss_hot and
ff_cold in the run of Section 4, against the 180 ns limit.

6. Threshold budget
-------------------

The threshold error of Section 8.2 of the architecture adds the comparator
offset, 1.1 times the amplifier offset and the kick. The measured terms are
listed below, each at its worst corner, all from the sign-off run of
Section 4.

.. list-table::
   :header-rows: 1

   * - Term
     - Budget (mV)
     - Measured (mV)
   * - comparator offset, mean ± 3 sigma, extracted
     - 25
     - +23.9
   * - 1.1 times the amplifier offset of −8.46 mV at 3 sigma (Residue
       amplifier, Section 4)
     - 20
     - 9.3
   * - threshold shift from the kick
     - 5
     - +0.2
   * - total, added linearly
     - 50
     - 33.4

The total closes inside the 50 mV budget and inside the narrow side of the
redundancy window, whose hand edge lies at +69.2 mV to +71.6 mV over the
corners (C–V study of the MOS capacitors, Section 6, from ``make study`` at
commit ea1d18e). The linearity bench will hold it with the measured
thresholds (unbuilt:bench:linearity).

7. Planted fault
----------------

``tests/faults/comparator_threshold.patch`` shrinks the reference device of
the VCL comparator's preamplifier (XL_A2) from four fingers of 4 um to one
finger of 1 um, which moves that comparator's threshold to +146.9 mV on the
schematic at tt (``coomcap.sim.comparator.simulate`` on the patched
schematic, run by ``tests/test_comparator.py`` at commit f65a7c3). The deck
of commit 2c2e47b, whose held outputs could start mid-rail, gave +148.3 mV.
This is past the +75 mV of the redundancy window with ideal capacitors and
past every window edge of the C–V study, the widest of which is −82 mV
(C–V study of the MOS capacitors, Section 6). The test applies the patch to
a copy, runs the bench and holds the threshold past 82 mV. The
specification asks DNL to catch it, so
its ``[[fault]]`` entry comes with the linearity bench, and
``unbuilt:fault:comparator_threshold`` stays listed.

8. Not run
----------

The items below were not run.

- Kickback with the column's own switches, and the decision-dependent part
  of the charge that C1 samples at each D2 transition (finding R9 in
  Design review, Section 2, and unbuilt:bench:conversion).
- A reference network on VCL and VCH. The benches drive them from ideal
  sources, so no kick reaches them.
- IBIAS from the column's bias generator and its spread over the corners,
  and the preamplifier's noise.
- Recovery of the preamplifier from a full-range step of VIN just before
  the strobe, beyond the bench's 51 mV pre-drive.
- The crossings of the specification's ranges.
