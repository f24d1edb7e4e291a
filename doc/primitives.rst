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
switch bank and bias are drawn from. Each generator in ``coomcap.primitives``
returns one cell with its own guard ring and every port labelled on metal. NMOS
devices sit in a P+ ring on VSS, which is also their body. PMOS devices sit in
an N+ ring on VDD, whose N-well covers the devices and is their body. Sizes are
read from the specimen's schematic under ``schematics/`` by instance name, so
every size is written once.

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

``diff_pair`` of ``coomcap.primitives.matched`` places the units of devices A
and B along the row in a pattern whose units share one centre, such as ABBA,
and refuses any other. The two devices share the tail S. The ports of the
specimen ``diffpair_cc`` are listed below.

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

``current_mirror`` of the same module draws one diode-connected reference (IN)
and one or more outputs at whole ratios of its unit count (OUT, or OUT1, OUT2
and so on). The pattern is built so that every device has the row's centre: a
letter with an odd count of units takes the middle place, and the others are
spread over both halves in mirror image. A 1:4 mirror with one reference unit
is placed as OOROO. The sources are on the body net and reach the guard ring on
both sides.

The specimens are given below. Each unit holds two fingers. The devices are
read from the schematics, and each cell size is the bounding box of the GDS
that ``make`` drew at commit 4a5c8e6.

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

4. Switches
-----------

Every switch carries its own inverter driver, so its control port CTL takes a
logic level, and CTL high closes the switch. The drivers are standard-threshold
devices (nfet_01v8 and pfet_01v8) and the switches low-threshold ones
(nfet_01v8_lvt and pfet_01v8_lvt). The circuits are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Driver
     - Switch
     - Use
   * - switch_tg
     - CTL to CB to CD, two inverters
     - NMOS gate on CD, PMOS gate on CB
     - signal side, 0.3 V to 0.9 V
   * - switch_p
     - CTL to CB, one inverter
     - PMOS gate on CB
     - top plates T1 and X, about 1.3 V
   * - switch_n
     - CTL to CB to CD, two inverters
     - NMOS gate on CD
     - low levels

The NMOS devices are placed side by side in one P+ ring and the PMOS devices
above them in one N+ ring, one column for each stage. Every net that leaves a
ring crosses it on met2 or met3, and CB and CD join the columns on met1 in the
channel between the two rings. In ``switch_tg`` the A and B tracks of the two
switches meet on met3 verticals. The layout reads every size from the
schematic and refuses a schematic whose instances are wired otherwise. The two
devices of one inverter must share L and finger count, because their gates and
drains meet on one vertical each.

The ports are listed below.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - A, B
     - met3 (switch_tg), met2 (switch_p, switch_n)
     - switched terminals
   * - CTL
     - met2
     - control, high closes the switch
   * - VDD
     - met1 ring
     - N+ ring, N-well and driver supply
   * - VSS
     - met1 ring
     - P+ ring, substrate and driver ground

The specimens are sized as below.

.. list-table::
   :header-rows: 1

   * - Instance
     - Device
     - Fingers x W x L
   * - XSWN
     - nfet_01v8_lvt
     - 2 x 2 um x 0.15 um
   * - XSWP
     - pfet_01v8_lvt
     - 2 x 2 um x 0.35 um
   * - XN1, XN2
     - nfet_01v8
     - 1 x 0.5 um x 0.15 um
   * - XP1, XP2
     - pfet_01v8
     - 1 x 1 um x 0.15 um

The cells measure 6.900 um x 10.125 um (switch_tg), 5.370 um x 8.625 um
(switch_p) and 6.445 um x 9.125 um (switch_n), the bounding boxes of the GDS
that ``make`` drew at commit 4a5c8e6.

5. Guard rings and their check
------------------------------

``draw_ring`` of ``coomcap.primitives.guardring`` draws a closed tap ring with
a contact row, li and met1 along every side. A P+ ring lies on the substrate.
An N+ ring lies in an N-well that also covers the enclosed area, with 0.18 um
of well around the tap (0.33 um for thick oxide).

Extraction cannot see a guard ring, so ``coomcap.checks.ringcheck`` checks the
built GDS against the list ``signoff/guard_rings.txt``, and ``make`` runs it on
every specimen before sign-off. Each entry names a cell, a target (ndiff,
pdiff, diff or a box), a ring type and a net. An entry passes only where every
piece of its target lies in the hole of one closed tap ring of that type, on
that net, with no point of the ring farther than 1.0 um from a contact under
li. A P+ ring is tap under psdm outside N-well, and an N+ ring is tap under
nsdm inside N-well. A missing file, an unreadable or empty list, a line that
does not parse and an empty target all fail.

The planted fault ``tests/faults/removed_guard_ring.patch`` draws the ring of
``moscap_nvt`` into a cell that is never placed. It is a ``[[fault]]`` entry of
``signoff/primitives.toml``, and in ``signoff run signoff/primitives.toml`` in
``make`` at commit 4a5c8e6 the check failed it with the message "FAIL
moscap_nvt ndiff p VSS: no closed p ring around".

6. Characteristics
------------------

The figures below come from the ``devices`` bench in
``signoff run signoff/primitives.toml`` on the extracted specimens, run by
``make`` at commit 4a5c8e6, which ended PASS
(``build/signoff/primitives/spec/table.md``). Each switch is closed with CTL at
the corner's supply and carries 1 mV. The transmission gate is swept from
0.30 V to 0.90 V and its worst point is given. Each mirror takes 5 uA into IN
with OUT held at the voltage of IN, and the pair takes 5 uA in each
diode-connected device on a tail at 0.60 V.

The switch rows are the project's own. A sampling path must settle with an RC
under 10 ns at ss_hot, and C1 = C2 = 250 fF, so each switch may have 40 kohm
at most.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_hot
     - ff_cold
   * - switch_tg on-resistance, worst over 0.3 V to 0.9 V
     - 40 kohm at most
     - 3.61 kohm
     - 5.33 kohm
     - 2.45 kohm
   * - switch_p on-resistance at 1.30 V
     - 40 kohm at most
     - 1.63 kohm
     - 1.99 kohm
     - 1.27 kohm
   * - switch_n on-resistance at 0.30 V
     - 40 kohm at most
     - 0.317 kohm
     - 0.499 kohm
     - 0.198 kohm

The mismatch figures below are stretch rows, printed and not judged, from 30
fixed-seed samples of the kit's mismatch models at tt. Each is given as the
mean less and plus 3 sigma.

.. list-table::
   :header-rows: 1

   * - Figure
     - Mean − 3 sigma
     - Mean + 3 sigma
   * - mirror_n ratio error
     - −13.8 %
     - +17.6 %
   * - mirror_p ratio error
     - −12.7 %
     - +13.3 %
   * - diffpair_cc offset
     - −9.69 mV
     - +9.65 mV

The pair's offset was compared with a hand estimate. The kit's threshold
mismatch constant for nfet_01v8_lvt is 5.456 mV um
(sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt in the kit's combined models), and each
device holds 4 um² of gate, so the offset is sqrt(2) x 5.456 mV / 2 = 3.9 mV at
1 sigma, against 3.2 mV from the 30 samples of the run above, whose band of
−9.69 mV to +9.65 mV spans 6 sigma. A sigma taken from 30 samples is itself
uncertain by about 13 %, so 3.2 mV lies about 1.3 standard errors below the
estimate. The kit's combined models, which the sign-off simulates, vary only
the threshold of nfet_01v8_lvt between devices, and their oxide-thickness term
for it is commented out.

The mirrors are small for bias use. Their reference holds 4 um² of gate, so the
nfet_01v8_lvt constant gives 2.7 mV of threshold error at 1 sigma on the
reference alone, which moves its current by several percent at any gm/Id above
10 /V. A bias mirror of the column needs several times that gate area.

7. Not run
----------

No transient bench was run on the switches, so charge injection, clock
feedthrough and the driver delay are not known. The crossings outside the
three corners were not run, and antenna rules are not checked by sign-off.
