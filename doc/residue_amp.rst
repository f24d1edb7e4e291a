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
bias chosen by the C–V study. INN is the summing node X and INP takes VX, so
OUT falls as X rises. The pair folds into pfet_01v8_lvt current sources
(XM3, XM4) and cascodes (XM5, XM6), and the output branch sinks through NMOS
cascodes (XM7, XM8) over a low-voltage cascode mirror (XM9, XM10). Every
current is mirrored from the one port IBIAS, which sinks 2 uA: the tail
carries 8 uA, each folding source 6 uA and each output branch 2 uA. A MiM
capacitor XCC of 10 um x 10 um (about 0.2 pF) from OUT to VSS sets the output
pole for the H phase, in which all three capacitors are in feedback and OUT
carries little other load. Every pfet_01v8_lvt has L of 1.5 um or more. The
sizes are in ``schematics/residue_amp.spice``, and the layout reads them from
there by instance name.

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

The cell is drawn by ``coomcap.amplifier_layout`` from the project's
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
the rows are tied to the strip they share, so several sit on FOLD1, FOLD2,
N1, N2, IBIAS and BP1 rather than on a supply. The cell passes DRC, LVS and
extraction in ``signoff run signoff/column.toml``. Only the input pair is
exactly common-centroid. The folded PMOS mirror leaves XM3 and XM4 about a
third of a unit apart in centroid, and XM9 and XM10 one unit apart.

4. Characteristics
------------------

The figures below were printed by the amplifier bench on the extracted cell,
with the extracted ``cap_array`` as its feedback network, in
``signoff run signoff/column.toml`` at commit c8e5e2b
(``build/signoff/column/spec/amplifier/CORNER/run.log``). The gain is the
least over OUT = 0.28 V to 0.92 V in 20 mV steps, each level held by a DC
servo. Loop gain is broken at the INN gate. In the A configuration C2 is in
feedback and C1 sits on the references, and in the H configuration all three
capacitors are in feedback. Both carry 86 fF on OUT for the comparators and
switches, 36 fF more than before the comparators gained their
preamplifiers (Comparator pair, Section 5). settle_ns is the later of the two times at which a 0.3 V residue
step, up or down, comes within 0.1 mV of its final value.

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

The supply current counts the 2 uA of IBIAS. Over 30 mismatch samples at tt
(the offset bench, ``benches/amplifier_offset.sp``, in the same run), the
input offset has a mean of −0.11 mV and a sigma of 2.78 mV, so mean ± 3 sigma
lies at −8.46 mV and +8.23 mV. The threshold budget of the plan allows 20 mV
of residue shift, or about 18 mV of offset (coomcap column ADC architecture,
Section 8.2). The noise is about a fifth of the 0.586 mV input row before
the halved first residue doubles it.

A hand calculation at OUT = 0.60 V and tt, gm2 times the output resistance
from the operating point, gives 66.4 dB against 67.8 dB simulated on the
schematic, and a unit test holds the two together.

The gain at ss_hot is the narrowest margin, 1.4 dB at OUT = 0.92 V, where XM4
and XM6 run out of headroom. A 3 uA bias brought settling at ss_hot to
129 ns but the gain to 57.6 dB (``signoff sim signoff/column.toml amplifier
--corner ss_hot`` on the extracted cell), and a 0.3 pF XCC gave 187 ns of
settling at ss_hot in the run before cb1f99b, so both were set back.

5. Planted fault
----------------

``tests/faults/shrunk_input_pair.patch`` reduces W and L of XM1 and XM2
together, to the smallest pair that the pair primitive can draw: two fingers
of 1.4 um at L = 0.15 um. It is the ``[[fault]]`` entry shrunk_input_pair of
the column configuration, which must fail amplifier_gain. On the schematic at
tt the shrunk pair gives 57.8 dB (``signoff sim signoff/column.toml
amplifier --schematic --corner tt`` on a patched copy). On the extracted cell, in the
faults check of the run of Section 4
(``build/signoff/column/faults/shrunk_input_pair/run/spec/amplifier/CORNER/post.log``),
it gives 58.46 dB at tt, 54.70 dB at ss_hot and 58.41 dB at ff_cold, so
amplifier_gain fails at every corner and the fault is caught.

6. Not run
----------

The items below were not run.

- Stability and settling with the column's own switches and comparators. The
  bench uses ideal switches and 86 fF for the rest of OUT's load.
- Slew and settling of the H and S phases, and the amplifier's recovery from
  clipping.
- The crossings of the specification's ranges.
- Offset at ss_hot and ff_cold.
