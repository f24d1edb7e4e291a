.. ----------------------------------------------------------------------------
.. residue_amp.rst
.. Datasheet of the column's residue amplifier
.. ----------------------------------------------------------------------------

==================
Residue amplifier
==================

1. Design
---------

``residue_amp`` is a single-ended folded-cascode OTA. Its nfet_01v8_lvt input
pair (XM1 at INP, XM2 at INN) works at a common mode of VX = 1.30 V, the gate
bias chosen in C–V study of the MOS capacitors, Section 4. INN is the summing
node X and INP takes VX, so OUT falls as X rises. The pair
folds into pfet_01v8_lvt current sources (XM3, XM4) and cascodes (XM5, XM6),
and the output branch sinks through NMOS cascodes (XM7, XM8) over a
low-voltage cascode mirror (XM9, XM10). Every current is mirrored from the one
port IBIAS, which sinks 2 uA: the tail carries 8 uA, each folding source 6 uA
and each output branch 2 uA. A MiM capacitor XCC of 10 um x 10 um (about
0.2 pF) from OUT to VSS sets the output pole for the H phase, in which all
three capacitors are in feedback and OUT carries little other load. Every
pfet_01v8_lvt has L of 1.5 um or more. The sizes are in
``schematics/residue_amp.spice``, and the layout reads them from there by
instance name.

2. Ports
--------

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - INP
     - met2
     - non-inverting input, held at VX
   * - INN
     - met2
     - inverting input, the summing node X
   * - OUT
     - met3
     - output, VOUT
   * - IBIAS
     - met2
     - bias current, 2 uA sunk into the cell
   * - VDD
     - met1
     - supply, N+ guard rings and N-wells
   * - VSS
     - met1
     - ground, P+ guard rings and substrate

3. Layout
---------

The cell is drawn by ``coomcap.blocks.amplifier`` from the project's
primitives as bands stacked from bottom to top, each in its own guard ring,
and joined by met3 risers. The bands are listed below from the bottom.

.. list-table::
   :header-rows: 1

   * - Band
     - Devices
     - Drawn as
   * - pair
     - XM1, XM2
     - ``diff_pair``, ABBA, four fingers of 2 um per device, with end dummies
   * - bias
     - XB1, XM0, XB2, XB5
     - one matched row on IBIAS, and XB5 beside it
   * - PMOS mirror, two bands
     - XB3, XM3, XM4, XB7
     - one mirror on BP1 folded into two rows, with the N-wells merged
   * - PMOS cascodes
     - XM5, XM6, XB4
     - single-device rows about the centre line, and the diode XB4
   * - NMOS mirror
     - XM9, XM10
     - one matched row, AB
   * - NMOS cascodes
     - XM7, XM8, XB6
     - single-device rows about the centre line, and the diode XB6
   * - output capacitor
     - XCC
     - cap_mim_m3_1 over no lower-layer edge, as the kit's rule capm.10 asks

FOLD1 and FOLD2 run on risers mirrored about the centre line, and no riser but
FOLD1, FOLD2 and TAIL reaches the pair, so INN stays short. The end dummies of
the rows are tied to the strip they share, so several sit on FOLD1, FOLD2, N1,
N2, IBIAS and BP1 rather than on a supply. The cell passes DRC, LVS and
extraction in ``signoff run signoff/column.toml`` at commit 4a5c8e6, run by
``make``. Only the input pair is exactly common-centroid, and a layout test
holds the centroids of INP and INN together. The PMOS mirror is folded into
the rows baRb and acba (a for XM3, b for XM4), which leaves XM3 and XM4 a
third of a unit apart in centroid along the rows, and a third of the distance
between the two rows apart across them. XM9 and XM10 share the row AB and sit
one unit apart. These patterns are those that ``coomcap.blocks.amplifier``
draws at commit 3f455f3, whose cells are those of 4a5c8e6.

4. Characteristics
------------------

The figures below were printed by the amplifier bench on the extracted cell,
with the extracted ``cap_array`` as its feedback network, in ``signoff run
signoff/column.toml`` at commit 4a5c8e6, run by ``make``
(``build/signoff/column/spec/amplifier/CORNER/run.log`` and ``post.log``). The
gain is the least over OUT = 0.28 V to 0.92 V in 20 mV steps, each level held
by a DC servo. Loop gain is broken at the INN gate. In the A configuration C2
is in feedback and C1 sits on the references, and in the H configuration all
three capacitors are in feedback. Both carry 86 fF on OUT for the comparators
and switches, 36 fF more than before the comparators gained their
preamplifiers (Comparator pair, Section 5). settle_ns is the later of the two
times at which a 0.3 V residue step, up or down, comes within 0.1 mV of its
final value.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - gain_db (amplifier_gain)
     - 60 dB or more
     - 64.64
     - 61.39
     - 64.46
   * - gain at OUT = 0.28 V, dB
     -
     - 64.64
     - 62.84
     - 64.46
   * - gain at OUT = 0.92 V, dB
     -
     - 65.03
     - 61.39
     - 65.05
   * - settle_ns (settle)
     - 180 ns or less
     - 145.6
     - 167.1
     - 126.9
   * - unity-gain frequency, A, MHz
     -
     - 8.35
     - 7.12
     - 10.11
   * - phase margin, A, degrees
     -
     - 72.7
     - 73.3
     - 72.3
   * - unity-gain frequency, H, MHz
     -
     - 16.0
     - 13.5
     - 19.7
   * - phase margin, H, degrees
     -
     - 57.2
     - 58.7
     - 55.7
   * - supply current, uA
     - 50 uA budget
     - 19.9
     - 19.9
     - 19.8
   * - input noise to the A bandwidth, uV rms
     -
     - 121.5
     - 134.7
     - 108.2

The supply current counts the 2 uA of IBIAS. The offset bench
(``benches/amplifier_offset.sp``) ran 30 mismatch samples at tt in the same
run. The mean and the sigma (with n − 1) of its 30 offset_mv figures are
−0.11 mV and 2.78 mV, so mean ± 3 sigma lies at −8.46 mV and +8.23 mV, as the
row amplifier_offset_mc prints. The threshold budget of the plan allows 20 mV
of residue shift, or about 18 mV of offset (coomcap column ADC architecture,
Section 8.2). The input noise in the table is the open-loop input-referred
noise integrated with a sharp cut-off at the A loop's unity-gain frequency,
which is less than the noise that C1 samples.

At OUT = 0.60 V and tt, gm2 times the output resistance,
(gm6 ro6 (ro2 ‖ ro4)) ‖ (gm8 ro8 ro10), gives 66.2 dB from the operating point
of the schematic, against 67.8 dB from the AC run of the same deck
(``ngspice -b op.sp`` in ``tests/cases/amplifier`` at commit 528ecad, with
the kit's combined models as the sign-off takes them). The amplifier bench on
the schematic gives 67.8 dB at that level and 65.2 dB as its least, at
OUT = 0.28 V (``signoff sim signoff/column.toml amplifier --schematic --corner
tt`` at commit 3f455f3). The hand-gain unit test runs op.sp, passes its gain
row through the bench's gain reader, and holds the calculated figure within
3 dB of it.

The gain at ss_hot is the narrowest margin of the three corners, 1.4 dB at
OUT = 0.92 V, where XM4 and XM6 run out of headroom. Two changes that would
speed up settling were tried with the 86 fF load, each in a scratch copy of
commit 3f455f3 with the cells rebuilt, by ``signoff sim signoff/column.toml
amplifier --corner ss_hot`` on the extracted cell. The first raised the bench's
ibias parameter to 3 uA, so every branch carries 1.5 times its current. The
second drew XCC at W = L = 12 um, about 0.3 pF. Their figures at ss_hot are
listed below, with the cell as built from the run above.

.. list-table::
   :header-rows: 1

   * - Figure
     - As built
     - IBIAS of 3 uA
     - XCC of 12 um × 12 um
   * - gain_db
     - 61.39
     - 57.64
     - 61.39
   * - settle_ns
     - 167.1
     - 116.1
     - 195.8
   * - phase margin, H, degrees
     - 58.7
     - 58.4
     - 62.7
   * - supply current, uA
     - 19.9
     - 29.7
     - 19.9

The larger bias fails amplifier_gain, and the larger XCC fails settle, so
neither was taken.

The bench simulates one amplifier and one extracted array, and changes their
connections with ``alter`` between analyses. The gain and the noise are taken
with the array and the 86 fF off OUT, the loop gains with the array in the A
or the H configuration, and each residue step in a transient of its own.
Before commit 68220ef each measurement had its own amplifier, with six
amplifiers and five arrays in one circuit. ``signoff sim signoff/column.toml
amplifier --corner tt,ss_hot,ff_cold`` at 68220ef gave every figure of the
first table again. The 99 gain levels were unchanged at 0.0001 dB, and no
other figure moved by more than 0.003 ns, 0.001 degree, 0.001 uA, 0.0001 MHz
or 0.0001 uV.

The CPU time of one run is listed below. It was measured with
``/usr/bin/time`` on ``ngspice -b run.sp`` in the run folders of that command,
and in those of ``make`` at commit 0e4b0b5 for the earlier deck, and it
includes loading the kit and the cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - Earlier deck, s
     - One amplifier, s
   * - tt
     - 303.2
     - 26.4
   * - ss_hot
     - 292.1
     - 25.7
   * - ff_cold
     - 316.7
     - 27.3

5. Planted fault
----------------

``tests/faults/shrunk_input_pair.patch`` reduces W and L of XM1 and XM2
together, to the smallest pair that the pair primitive can draw: two fingers
of 1.4 um at L = 0.15 um. It is the ``[[fault]]`` entry shrunk_input_pair of
the column configuration, which must fail amplifier_gain. The least gain of
the clean and the shrunk pair is listed below. The schematic figures come
from ``signoff sim signoff/column.toml amplifier --schematic --corner tt`` at
commit 3f455f3, once on a clean copy and once on a copy with the patch
applied. The extracted figures come from the run of Section 4, whose faults
check builds the patched cell and runs the bench on it
(``build/signoff/column/faults/shrunk_input_pair/run/spec/amplifier/CORNER/post.log``).

.. list-table::
   :header-rows: 1

   * - Netlist
     - Corner
     - Clean, dB
     - Shrunk pair, dB
   * - schematic
     - tt
     - 65.21
     - 57.80
   * - extracted
     - tt
     - 64.64
     - 58.46
   * - extracted
     - ss_hot
     - 61.39
     - 54.70
   * - extracted
     - ff_cold
     - 64.46
     - 58.41

amplifier_gain fails at every corner, so the fault is caught, and the faults
check of that run passes.

6. Not run
----------

The items below were not run.

- Stability and settling with the column's own switches and comparators. The
  bench uses ideal switches and 86 fF for the rest of OUT's load.
- Slew and settling of the H and S phases, and the amplifier's recovery from
  clipping.
- The crossings other than 85 °C at 1.425 V. At that crossing the least gain
  fails 60 dB at the top of the swing with ff and with fs transistors.
- Offset at ss_hot and ff_cold.
- The two changes of Section 4 at tt and ff_cold, and on the schematic.
