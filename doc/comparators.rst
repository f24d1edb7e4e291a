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
0.2 mV, so each mismatch sample keeps its own offset. offset_mv is the worse
of the two comparators, with its sign. The search was checked once against a
second simulation: 20 mV in series with one input moved both found
thresholds by 20.0 mV (``tests/test_comparator.py``). kickback_mv is the
largest move of VIN during one strobe, with ``residue_amp`` and the extracted
``cap_array`` as its load in the S-phase configuration. decision_ns is the
time from the strobe edge to the held output's 50 % point at 1 mV of
overdrive, the slower of the two, and supply_ua the mean current of one
comparator at a 5 MHz strobe with 50 % duty.

The figures below were printed by that bench in ``signoff sim
signoff/column.toml comparator`` at commit ce8ba4f of the bench with the cell
of commit b3fa9f2, whose devices are those of this cell but for the input
pair, which was widened afterwards. They are figures of that run, and the
signed-off figures are those of ``signoff run signoff/column.toml``
(``build/signoff/column/spec/comparator/``).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - offset_mv, schematic, mean ± 3 sigma of 30 samples
     - −24.9 to +21.6
     - −23.2 to +22.6
     - −24.1 to +21.9
   * - offset_mv, extracted, no mismatch
     - +4.9
     - +5.3
     - +4.5
   * - decision_ns, extracted
     - 21.7
     - 20.5
     - 30.0
   * - kickback_mv, extracted
     - 38.3
     - 37.9
     - 36.8
   * - supply_ua, extracted
     - 2.70
     - 2.72
     - 2.68

The offset stays inside the ±60 mV of comparator_offset and near the 25 mV
design target at 3 sigma. The layout adds about +5 mV of fixed offset to the
VCL comparator. The kickback is about eight times the 5 mV budget for
kickback and charge injection (coomcap column ADC architecture, Section 8.2).
Each strobe draws about 10 fC per comparator from VIN through the input
pair's gate capacitance, against the 0.8 fC that the plan assumed, and about
2 fC of it depends on the decision. It is listed in ``signoff/pending``, and
input isolation (a preamplifier or input switches) is the remedy.

4. Planted fault
----------------

``tests/faults/comparator_threshold.patch`` shrinks the input device of the
VCL comparator on VIN's side from four fingers of 2 um to one finger of 1 um,
which moves that comparator's threshold to +130.9 mV at tt, past the +75 mV
of the redundancy window and past its wider edge near +80 mV. A test applies
it to a copy and runs the bench (``tests/test_comparator.py``). The
specification asks DNL to catch it, so its ``[[fault]]`` entry comes with the
linearity bench, and ``unbuilt:fault:comparator_threshold`` stays listed.

5. Not run
----------

The items below were not run.

- Offset over mismatch samples on the extracted cell before the sign-off run.
- Kickback with the column's own switches, and the decision-dependent part of
  the kickback at each D2 transition (design review R9).
- The crossings of the specification's ranges.
