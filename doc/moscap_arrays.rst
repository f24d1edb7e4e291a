.. ----------------------------------------------------------------------------
.. moscap_arrays.rst
.. Datasheet of the split MOS-capacitor array specimens
.. ----------------------------------------------------------------------------

==============================
Split MOS-capacitor arrays
==============================

1. Design
---------

``moscap_nvt`` and ``moscap_lvt`` hold the sampling capacitor C1 and the
feedback capacitor C2 of one cyclic stage. C1 is split into two equal halves,
C1a and C1b, with C1 = C2. Every unit is one four-finger NMOS transistor with
source and drain tied, its gate on the top plate and its S/D on the signal
side, and its body on the substrate. The gates sit at VX = 1.30 V, so the
channel stays inverted over the 0.3 V to 0.9 V signal range (the reference
paper, Section 2).

The 16 units are placed in four rows of four, as shown below with the top row
first (A is C1a, B is C1b and F is C2).

.. code-block:: text

   A F F B
   B F F A
   B F F A
   A F F B

Each column has one gate net, T1 in the outer columns and X in the inner
ones. The poly fingers of a column therefore run through all four rows, and
they are contacted only in a poly bar at the top and the bottom of the
column. The diffusion is broken between units, and the poly crosses the gaps.
C1a, C1b and C2 share one centroid. A half turn of the array maps every C1a
unit onto a C1b unit and every C2 unit onto a C2 unit, and the wiring follows
that symmetry, so C1a and C1b see the same devices and the same parasitics.

Sizes are read from the schematics by instance name (``XC1a_*``, ``XC1b_*``,
``XC2_*`` and ``XDUMMY``). The layout refuses a schematic whose halves differ
in unit count, and one whose ``XDUMMY`` is not the drawn dummy fingers.

2. Ports
--------

The ports are listed below. Each is labelled once in the top cell.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - T1
     - met2, across the top and the bottom
     - gates of C1a and C1b
   * - X
     - met1, across the top and the bottom
     - gates of C2
   * - A
     - met3 bus over the left column
     - S/D of C1a
   * - B
     - met3 bus over the right column
     - S/D of C1b
   * - F
     - two met3 buses over the inner columns
     - S/D of C2
   * - VSS
     - met1 ring
     - guard ring, substrate, dummies and ground tracks

3. Construction
---------------

3.1 Sizes
~~~~~~~~~

The unit sizes and array figures of the two specimens are given below. The
devices are read from the schematics, and the dimensions were measured on the
GDS that ``make`` drew at commit 4a5c8e6, whose cell areas the sign-off run of
that commit also prints. The cell size is the bounding box of the GDS top
cell, over which the cv bench computes the density. It is larger than the
guard ring by the ring's outer implant (0.125 um on each side) or, in
``moscap_nvt``, by its thick-oxide marker (0.18 um on each side).

.. list-table::
   :header-rows: 1

   * - Item
     - moscap_nvt
     - moscap_lvt
   * - Device
     - nfet_03v3_nvt
     - nfet_01v8_lvt
   * - Unit (fingers x W x L)
     - 4 x 2.75 um x 0.9 um
     - 4 x 2.6 um x 0.45 um
   * - Unit diffusion
     - 5.05 um x 2.75 um
     - 3.25 um x 2.6 um
   * - Column and row pitch
     - 5.35 um, 3.05 um
     - 3.52 um, 2.87 um
   * - Units of C1a, C1b, C2
     - 4, 4, 8
     - 4, 4, 8
   * - Dummy fingers
     - 8, of unit W and L
     - 8, of unit W and L
   * - Guard ring, outer edge
     - 26.31 um x 13.91 um
     - 18.06 um x 13.22 um
   * - Cell size
     - 26.67 um x 14.27 um
     - 18.31 um x 13.47 um
   * - Cell area
     - 380.6 um²
     - 246.6 um²

The native device's model covers L from 0.5 um to 0.908 um only, so its
units are made wider and not longer. The generator refuses a unit narrower
than 2.42 um, the width that six tracks at their pitch and the via1 landings
of the outer ones need (Section 3.3). L = 0.45 um then sets C2 of the lvt
array near 250 fF (254.7 fF at tt in Section 4.1).

3.2 Dummies
~~~~~~~~~~~

A dummy column stands at each side of the array. It is one finger of unit W
and L in each row, with its own poly finger running through the rows like
those of the array, at the array's own spacings. Its gate, S/D and poly bars
are tied to VSS by a met1 plate that joins the guard ring. The outer columns
thus see the same diffusion and poly at their outer edge as the inner columns
see at theirs. No live gate crosses dummy diffusion.

No dummy rows are drawn. The top and bottom rows face the gate bars instead
of another row, and every group has exactly half of its units there (two of
C1a, two of C1b and four of C2), so any edge effect acts on each group in
proportion to its size.

3.3 Wiring
~~~~~~~~~~

Every row carries the same six met2 tracks over its units, at a pitch of
0.42 um on the GDS of Section 3.1. From top to bottom they are VSS, A, F, F, B
and VSS. Each S/D net has one track per four of its units, so every group has
the same length of track over the gates per unit. Each unit joins one track of
its own net with a via1 on every S/D strip, and the S/D strips carry met1 only
where the tracks cross them.

The ground tracks at both ends of the bundle give every live track a metal
neighbour on each side, so the A and B tracks at the edges of the bundle
couple to the gate poly as the F tracks between them do. With them, C1/C2 of
``moscap_nvt`` is 0.99971 at tt (Section 4.1).

Four met3 buses run over the array from the top track to the bottom track,
one over each column, and each joins the tracks of its own net through via2.
From left to right they carry A, F, F and B, and they stand over a gate
finger so that no via2 lies over a via1. A is thus reached from the left and
B from the right at mirrored places.

At each end of the array, the poly bars of the two X columns are joined in
met1, and T1 runs on met2 across all four columns with a via1 at the middle
of each T1 bar.

4. Characteristics
------------------

4.1 Capacitance
~~~~~~~~~~~~~~~

The figures below were printed by the cv bench in
``signoff run signoff/primitives.toml`` in ``make`` at commit 4a5c8e6, which
ended PASS (``build/signoff/primitives/spec/cv/CORNER/post.log``). The
bench runs on the extracted arrays. The gates are at 1.30 V and the S/D is
swept from 0.30 V to 0.90 V. The fit is C(V) = C0(1 + a1 V) on C1 + C2, with V
from gate to S/D as in Equation (1) of the reference paper. Capacitances,
C1/C2 and density are taken at S/D = 0.60 V, and C1/C2 is (C1a + C1b) / C2
from the printed figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Unit
     - tt
     - ss_hot
     - ff_cold
   * - split_error_nvt_pct
     - %
     - 0.000
     - 0.000
     - 0.000
   * - split_error_lvt_pct
     - %
     - 0.000
     - 0.000
     - 0.000
   * - C1/C2 of moscap_nvt
     - ratio
     - 0.99971
     - 0.99970
     - 0.99972
   * - C1/C2 of moscap_lvt
     - ratio
     - 0.99977
     - 0.99977
     - 0.99978
   * - density_nvt_ff_um2
     - fF/um²
     - 1.344
     - 1.324
     - 1.366
   * - density_lvt_ff_um2
     - fF/um²
     - 2.065
     - 2.014
     - 2.129
   * - a1_nvt_per_v
     - 1/V
     - 0.116
     - 0.144
     - 0.088
   * - a1_lvt_per_v
     - 1/V
     - 12.3
     - 6.64
     - -66.2
   * - a1_lvt_inv_per_v (gates at 1.80 V)
     - 1/V
     - 0.162
     - 0.199
     - 0.127
   * - C1a, C1b, C2 of moscap_nvt
     - fF
     - 127.9, 127.9, 255.8
     - 126.0, 126.0, 252.0
     - 129.9, 129.9, 259.9
   * - C1a, C1b, C2 of moscap_lvt
     - fF
     - 127.3, 127.3, 254.7
     - 124.2, 124.2, 248.4
     - 131.3, 131.3, 262.6

The split error is zero to the six digits that the bench prints, because the
extracted netlists give A and B the same devices and the same wiring. C1
falls short of C2 by 0.03 % at every corner. No row of the specification
holds C1/C2, which the foreground calibration measures, and its effect on the
redundancy window is given in the C–V study of the MOS capacitors, Section 6.
The per-unit mismatch of the oxide is not in these figures, because the
specification runs the split rows at the three corners without mismatch
samples.

The density counts the dummies, the gate bars and the guard ring. The
previous arrays, with a ring of 25 full-size dummy units and buses beside the
array, gave 0.420 fF/um² and 0.634 fF/um² at tt. These were re-made in a clone
at commit ad657ef with ``python3 -m coomcap.build build/gds moscap_nvt
moscap_lvt``, ``signoff extract signoff/primitives.toml moscap_nvt
moscap_lvt`` and ``signoff sim signoff/primitives.toml cv --corner tt``, which
printed density_nvt_ff_um2 = 0.41991 and density_lvt_ff_um2 = 0.634.

The lvt device leaves inversion inside the sweep at 1.30 V, so a straight
line fits its C1 + C2 badly and a1_lvt_per_v carries no physical meaning. The
two flavours are compared on fair terms by a1_lvt_inv_per_v, with the lvt
gates at 1.80 V, against a1_nvt_per_v.

The a1 and density rows are stretch rows, printed and not judged.

4.2 Extracted wiring
~~~~~~~~~~~~~~~~~~~~

The wiring capacitance between nets is listed below, summed over the capacitors
of each pair of nets in the extracted netlists of ``signoff run
signoff/primitives.toml`` in ``make`` at commit 4a5c8e6
(``build/signoff/primitives/netlists/``, nominal capacitance). The charge that
the cv bench reads for a group includes its coupling to both gate nets, because
T1 and X are joined in the amplify phase.

.. list-table::
   :header-rows: 1

   * - Nets
     - moscap_nvt
     - moscap_lvt
   * - A to T1 and X (B alike)
     - 5.187 fF + 0.428 fF
     - 3.187 fF + 0.226 fF
   * - F to T1 and X
     - 0.812 fF + 10.492 fF
     - 0.443 fF + 6.440 fF
   * - C1 wiring less C2 wiring
     - -0.075 fF
     - -0.057 fF
   * - X to VSS
     - 7.609 fF
     - 4.694 fF
   * - T1 to VSS
     - 13.204 fF
     - 8.742 fF
   * - A to VSS (B alike), F to VSS
     - 13.554 fF, 4.336 fF
     - 9.976 fF, 3.680 fF

X to VSS loads the summing node. It is 7.609 fF in ``moscap_nvt``, against
14.538 fF in the previous array (``signoff extract signoff/primitives.toml
moscap_nvt moscap_lvt`` at commit ad657ef, the run of Section 4.1 that re-made
its densities). The A and B coupling to VSS loads the sampling switches
only, and does not enter the charge transfer.

5. Cross-check
--------------

C1a at tt and S/D = 0.60 V was compared with bare devices.
``benches/cv_unit.sp`` holds the sixteen fingers of each unit size
(W=2.75 L=0.9 m=16 and W=2.6 L=0.45 m=16) with the gates at 1.30 V, and
``ngspice -b benches/cv_unit.sp`` at commit 3f455f3 printed the bare-finger
figures below. The wiring is the sum of A to T1 and A to X in Section 4.2, and
the cv bench figure is that of Section 4.1, both from the sign-off run at
commit 4a5c8e6, whose cells commit 3f455f3 keeps.

.. list-table::
   :header-rows: 1

   * - Flavour
     - Bare fingers
     - Extracted A wiring to T1 and X
     - Sum
     - cv bench C1a
   * - nfet_03v3_nvt
     - 122.259 fF
     - 5.614 fF
     - 127.873 fF
     - 127.874 fF
   * - nfet_01v8_lvt
     - 123.893 fF
     - 3.413 fF
     - 127.306 fF
     - 127.306 fF

The sum and the bench agree within 0.001 fF in both flavours, so the cv
bench's C1a is the bare fingers and the extracted wiring to the two gate nets.

6. Not run
----------

The per-unit capacitance error of the Monte Carlo model was not run in the
cv bench, and the crossings outside the three corners and the comparison with
a MiM array of equal capacitance were not run for these arrays. The C–V sweep
over gate voltage and body connection that chooses VX, and the Monte Carlo of
the behavioural loop with that error, were run on them (C–V study of the MOS
capacitors, Sections 3 and 4, and Ramp study of the cyclic loop, Section 5).
