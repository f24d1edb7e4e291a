.. ----------------------------------------------------------------------------
.. comparators.rst
.. Datasheet of the column's comparator pair
.. ----------------------------------------------------------------------------

================
Comparator pair
================

1. Design
---------

``comparator_pair`` holds the two comparators of the 1.5-bit decision. Each
is a StrongARM latch in nfet_01v8_lvt and pfet_01v8_lvt, whose input pair is
drawn with the common-centroid pair primitive, followed by a latch that holds
its decision until the next strobe. One comparator compares VIN, the
amplifier output, with VCL = 0.525 V and the other with VCH = 0.675 V. Both
evaluate while STROBE is high, at mid-phase of the H and S phases. The two
comparators have the same sizes, which are read from
``schematics/comparator_pair.spice`` by instance name.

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
   * - VDD, VSS
     - supply, guard rings and wells

3. Characteristics
------------------

The comparator bench (``benches/comparator.sp``, post script
``benches/comparator_post.py``, logic in ``coomcap/comparator.py``) finds each
threshold by a binary search on VIN inside one run, one strobe per step, to
0.2 mV, so each mismatch sample keeps its own offset. VIN comes from an ideal
source here. offset_mv is the worse of the two comparators, with its sign.
The search was checked once against a second simulation: 20 mV in series
with one input moved both found thresholds by 20.0 mV
(``tests/test_comparator.py``). decision_ns is the time from the strobe edge
to the held output's 50 % point at 1 mV of overdrive, the slower of the two
comparators and of both directions, and supply_ua the mean supply current of
one ``comparator_pair`` (both comparators) at a 5 MHz strobe with 50 % duty.

The figures below come from ``.ci/run`` on a clean clone of commit 68e936a,
held to two cores (``build/signoff/column/spec/comparator/``, values in
``spec/values.csv``). The offset is mean ± 3 sigma of 30 mismatch samples at
each corner on the extracted cell, and the nominal offsets are from the run
without mismatch.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - offset_mv, mean ± 3 sigma of 30 samples
     - −3.7 to +13.5
     - −3.8 to +13.6
     - −3.8 to +13.3
   * - offset, VCL comparator, no mismatch (mV)
     - +4.3
     - +4.3
     - +4.1
   * - offset, VCH comparator, no mismatch (mV)
     - +0.7
     - +0.5
     - +0.9
   * - decision_ns
     - 18.2
     - 17.3
     - 24.9
   * - supply_ua
     - 5.09
     - 4.47
     - 6.75

The offset holds the ±60 mV of comparator_offset with wide margin and lies
inside the 25 mV design target at 3 sigma. The layout adds about +4 mV of
fixed offset to the VCL comparator. The 30 samples at tt spread the VCL
comparator's offset over −2.5 mV to +9.9 mV and the VCH comparator's over
−4.5 mV to +9.3 mV. A 16-sample run of the schematic at tt, made when the
pair was sized, gave about twice that spread (5.9 mV rms). The schematic
writes each input device as one line with m = 4, which draws one mismatch
value for all four fingers, while the extracted netlist holds one device
per finger, and the ratio of about 2 is the square root of 4.

4. Kickback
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

The figures below come from the same run as Section 3
(``build/signoff/column/spec/comparator_kickback/``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - kickback_mv, at OUT = 0.45 V to 0.75 V
     - 19.6 to 46.4
     - 20.4 to 45.2
     - 15.0 to 46.3
   * - kick_left_mv
     - 0.11
     - 0.14
     - 0.15
   * - threshold shift, VCL comparator (mV)
     - +20.6
     - +21.0
     - +18.4
   * - threshold shift, VCH comparator (mV)
     - +29.2
     - +28.4
     - +29.0

The mid-phase strobe does what it was chosen for. The amplifier restores OUT
within the phase, and the step left when C1 samples is 0.15 mV or less,
against the 5 mV budget for kickback and charge injection (coomcap column ADC
architecture, Section 8.2). The row kick_left holds it.

The kick during the decision is far larger than the plan assumed. When the
strobe turns the tail on, a channel forms under each input device, and its
charge is drawn from VIN. A hand estimate at OUT = 0.75 V takes the gate of
one input device (4 fingers of 2 um x 0.8 um, 6.4 um²) at about 8.3 fF/um²
and an overdrive of about 0.3 V, which gives about 16 fC per comparator. On
the 0.46 pF of C1 and the amplifier's XCC alone this is about 70 mV for the
pair, and on 0.71 pF with C2 as well about 45 mV, which brackets the 46 mV
simulated. The charge grows with the overdrive, so the kick grows with OUT.
Because it pulls VIN down while the comparators evaluate, it moves both
thresholds up by 18 mV to 29 mV. The stretch rows kick_peak and kick_shift
print both figures against the 5 mV budget, and both are listed as
miss:block:comparator_kickback. A preamplifier ahead of each latch is the
remedy, and it is not built.

5. Threshold budget
-------------------

The threshold error of Section 8.2 of the architecture adds the comparator
offset, 1.1 times the amplifier offset and the kick. The measured terms are
listed below, each at its worst corner.

.. list-table::
   :header-rows: 1

   * - Term
     - Budget (mV)
     - Measured (mV)
   * - comparator offset, mean ± 3 sigma, extracted
     - 25
     - +13.6
   * - 1.1 times the amplifier offset at 3 sigma (Residue amplifier, Section 4)
     - 20
     - 9.3
   * - threshold shift from the kick
     - 5
     - +29.2
   * - total, added linearly
     - 50
     - 52.1

The total is 2 mV over the 50 mV budget, and all three terms move the
threshold up, which is the narrow side of the redundancy window, at +69 mV to
+71 mV over the corners (C–V study of the MOS capacitors, Section 6). The
window therefore still holds with about 17 mV to spare, but only the
linearity bench can show it (unbuilt:bench:linearity).

6. Planted fault
----------------

``tests/faults/comparator_threshold.patch`` shrinks the input device of the
VCL comparator on VIN's side from four fingers of 2 um to one finger of 1 um,
which moves that comparator's threshold to +130.9 mV at tt, past the +75 mV
of the redundancy window and past its wider edge near +80 mV. A test applies
it to a copy and runs the bench (``tests/test_comparator.py``). The
specification asks DNL to catch it, so its ``[[fault]]`` entry comes with the
linearity bench, and ``unbuilt:fault:comparator_threshold`` stays listed.

7. Not run
----------

The items below were not run.

- Kickback with the column's own switches, and the decision-dependent part
  of the charge that C1 samples at each D2 transition (design review R9,
  unbuilt:bench:conversion).
- A reference network on VCL and VCH. The benches drive them from ideal
  sources, so no kick reaches them.
- The crossings of the specification's ranges.
