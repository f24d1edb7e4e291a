.. ----------------------------------------------------------------------------
.. primitives.rst
.. Datasheet of the matched devices, switches and guard rings
.. ----------------------------------------------------------------------------

=======================================
Matched devices, switches, guard rings
=======================================

1. Design
---------

The primitives below are the devices that the column's amplifier, comparators,
switch bank and bias are drawn from. Each generator in ``coomcap`` returns one
cell with its own guard ring and every port labelled on metal. NMOS devices sit
in a P+ ring on VSS, which is also their body. PMOS devices sit in an N+ ring
on VDD, whose N-well covers the devices and is their body. Sizes are read from
the specimen's schematic under ``schematics/`` by instance name, so every size
is written once.

Matched devices are drawn on one diffusion as a row of units. A unit holds an
even count of fingers and begins and ends on a source strip, so neighbouring
units share their sources. The gates of a unit meet in their own contacted
poly bar, the first gate net at the top of the row and the second at the
bottom, and one dummy finger is added at each end of the row. Dummy gates and
both their strips are tied to the source, so a dummy is off and shorted. S/D
nets run on met2 tracks over the diffusion and gate nets on met2 tracks over
the bars, with the source track in the middle.

2. Common-centroid pair
-----------------------

``diff_pair`` places the units of devices A and B along the row in a pattern
whose units share one centre, such as ABBA, and refuses any other. The two
devices share the tail S. The ports of the specimen ``diffpair_cc`` are listed
below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - G1, G2
     - met2
     - gates of M1 and M2
   * - D1, D2
     - met2
     - drains of M1 and M2
   * - S
     - met2
     - common source (tail)
   * - VSS
     - met1 ring
     - guard ring and body

3. Current mirrors
------------------

``current_mirror`` draws one diode-connected reference (IN) and one or more
outputs at whole ratios of its unit count (OUT, or OUT1, OUT2 and so on). The
pattern is built so that every device has the row's centre: a letter with an
odd count of units takes the middle place, and the others are spread over both
halves in mirror image. A 1:4 mirror with one reference unit is placed as
OOROO. The sources are on the body net and reach the guard ring on both sides.

The specimens are given below. Each unit holds two fingers.

.. list-table::
   :header-rows: 1

   * - Item
     - diffpair_cc
     - mirror_n
     - mirror_p
   * - Device
     - nfet_01v8_lvt
     - nfet_01v8_lvt
     - pfet_01v8_lvt
   * - Finger W x L
     - 2 um x 0.5 um
     - 2 um x 1 um
     - 2 um x 1 um
   * - Fingers per device
     - 4 and 4
     - 2 (IN), 8 (OUT)
     - 2 (IN), 4 (OUT)
   * - Pattern
     - ABBA
     - OOROO
     - ORO
   * - Ports
     - D1 G1 D2 G2 S VSS
     - IN OUT VSS
     - IN OUT VDD
   * - Cell size
     - 10.29 um x 5.17 um
     - 17.87 um x 4.75 um
     - 12.82 um x 4.86 um

A unit test extracts the connectivity of each built specimen with KLayout and
checks the drawn devices. The gates of M1 and M2 have the same area-weighted
centre within the 5 nm grid, and the gate width on OUT is 4 times (mirror_n)
and 2 times (mirror_p) that on IN.
