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

FIGURES

4. Planted fault
----------------

FAULT

5. Not run
----------

NOTRUN
