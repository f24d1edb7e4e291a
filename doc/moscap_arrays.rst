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
C1a and C1b, with C1 = C2. Every unit is one two-finger NMOS transistor with
source and drain tied, its gate on the top plate and its S/D on the signal
side, and its body on the substrate. The gates sit at VX = 1.30 V, so the
channel stays inverted over the 0.3 V to 0.9 V signal range (the reference
paper, Section 2).

The 20 units are placed in seven rows of three around one spare unit, inside
a ring of dummy units and a P+ guard ring on VSS. C1a, C1b and C2 share one
centroid. A half turn of the array maps every C1a unit onto a C1b unit, and
the wiring follows that symmetry: A is reached from the left and B from the
right at mirrored places, each unit's gate is contacted at both ends, and the
gate tracks run in identical channels between rows. The extracted wiring of
C1a and C1b is therefore equal.

Sizes are read from the schematics by instance name (``XC1a_*``, ``XC1b_*``,
``XC2_*`` and ``XDUMMY``), and the layout refuses a schematic whose halves
differ in unit count.

2. Ports
--------

The ports are listed below. T1 and X have a met3 bus on each side of the
array, and F has one on each side too.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Function
   * - T1
     - met3
     - gates of C1a and C1b
   * - X
     - met3
     - gates of C2
   * - A
     - met3, left
     - S/D of C1a
   * - B
     - met3, right
     - S/D of C1b
   * - F
     - met3
     - S/D of C2
   * - VSS
     - met1 ring
     - guard ring, substrate and dummy units

3. Construction
---------------

The unit sizes and array figures of the two specimens are given below.

.. list-table::
   :header-rows: 1

   * - Item
     - moscap_nvt
     - moscap_lvt
   * - Device
     - nfet_03v3_nvt
     - nfet_01v8_lvt
   * - Unit (fingers x W x L)
     - 2 x 4.5 um x 0.9 um
     - 2 x 2.3 um x 0.8 um
   * - Units of C1a, C1b, C2
     - 5, 5, 10
     - 5, 5, 10
   * - Dummy units
     - 25
     - 25
   * - Cell size
     - 22.28 um x 56.98 um
     - 21.17 um x 37.07 um
   * - Cell area
     - 1269.5 um²
     - 784.8 um²

The native device's model covers L from 0.5 um to 0.908 um only. The lvt unit
is wider than its capacitance alone would need, because each row carries five
S/D tracks over its units.

4. Characteristics
------------------

The figures below were printed by the cv bench in
``signoff run signoff/primitives.toml`` on the extracted arrays, at commit
a73748f, in a clean clone (``build/signoff/primitives/spec/cv/CORNER/post.log``).
The gates are at 1.30 V and the S/D is swept from 0.30 V to 0.90 V. The fit is
C(V) = C0(1 + a1 V) on C1 + C2, with V from gate to S/D as in Equation (1) of
the reference paper. Capacitances and density are taken at S/D = 0.60 V.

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
   * - a1_nvt_per_v
     - 1/V
     - 0.117
     - 0.144
     - 0.088
   * - a1_lvt_per_v
     - 1/V
     - 16.1
     - 7.29
     - -25.2
   * - a1_lvt_inv_per_v (gates at 1.80 V)
     - 1/V
     - 0.157
     - 0.188
     - 0.128
   * - density_nvt_ff_um2
     - fF/um²
     - 0.412
     - 0.406
     - 0.418
   * - density_lvt_ff_um2
     - fF/um²
     - 0.624
     - 0.611
     - 0.642
   * - C1a, C1b, C2 of moscap_nvt
     - fF
     - 131.0, 131.0, 260.5
     - 129.1, 129.1, 256.7
     - 133.1, 133.1, 264.7
   * - C1a, C1b, C2 of moscap_lvt
     - fF
     - 122.8, 122.8, 244.5
     - 120.1, 120.1, 239.1
     - 126.2, 126.2, 251.3

The split error is zero to the six digits that the bench prints, because the
extracted netlists give A and B the same devices and the same wiring (5.963 fF
from A and from B to T1 in ``moscap_nvt``, 3.277 fF in ``moscap_lvt``). An
earlier version of the array, never committed, had its buses on one side and
tracks of unequal length, and the same bench gave it 0.26 % and 1.7 % at tt,
which failed the split rows. The per-unit mismatch of the oxide
is not in these figures, because the specification runs the split rows at the
three corners without mismatch samples.

The lvt device leaves inversion inside the sweep at 1.30 V. Its C1 + C2 falls
from about 281 fF to 104 fF, so a straight line fits it badly and
a1_lvt_per_v carries no physical meaning. The two flavours are compared on
fair terms by a1_lvt_inv_per_v, with the lvt gates at 1.80 V, against
a1_nvt_per_v.

The a1 and density rows are stretch rows, printed and not judged. At the run
above, signoff listed them as not measured, because the bench does not use the
corner's supply and the specification then gave those rows no reason for
that. The specification now gives that reason, and signoff prints the same
figures as measured.

The density counts the dummy ring, the buses and the guard ring, which take
most of each cell. The comparison with a MiM array of equal capacitance,
dummies and enclosures is not built yet.

5. Cross-check
--------------

C1a of ``moscap_nvt`` at tt and S/D = 0.60 V was compared with a second
simulation, ``ngspice -b benches/cv_unit.sp``, which holds ten bare fingers
of each flavour with the kit's models. The results are listed below.

.. list-table::
   :header-rows: 1

   * - Flavour
     - Bare fingers
     - Extracted A to T1 wiring
     - Sum
     - cv bench C1a
   * - nfet_03v3_nvt
     - 125.039 fF
     - 5.963 fF
     - 131.002 fF
     - 131.001 fF
   * - nfet_01v8_lvt
     - 119.523 fF
     - 3.277 fF
     - 122.800 fF
     - 122.800 fF

6. Not run
----------

The C–V sweep over gate voltage and body connection that chooses VX, the
per-unit capacitance error of the Monte Carlo model, the crossings outside the
three corners and the MiM comparison were not run for these arrays.
