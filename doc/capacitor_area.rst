.. ----------------------------------------------------------------------------
.. capacitor_area.rst
.. Capacitor builds of the column and their area
.. ----------------------------------------------------------------------------

=====================================
Capacitor builds and their area
=====================================

1. Design
---------

The column's sampling and feedback capacitors are drawn three ways, each
holding C1a and C1b between T1 and their S/D nets A and B, and C2 between X
and F, with C1a = C1b = C2/2. The builds are listed below. They share the
pattern of the MOS arrays (rows AFFB, BFFA, BFFA, AFFB, with A for C1a, B for
C1b and F for C2), one thin dummy column at each side and no dummy rows, and
the half turn that maps every C1a unit onto a C1b unit.

.. list-table::
   :header-rows: 1

   * - Cell
     - Build
     - Configuration
   * - ``cap_array``
     - nfet_03v3_nvt units, the dense generator of ``moscap_nvt`` at the
       column's sizes
     - column
   * - ``mimcap_array``
     - cap_mim_m3_1 units, the MiM twin of equal capacitance
     - column
   * - ``moscap_stack_nvt``
     - the dense nvt array with cap_mim_m3_1 units over it, each in parallel
       with the MOS units of its own group
     - primitives and column

The column exists to show that MOS capacitors take less area than MiM
capacitors of the same value. The stretch row capacitor_area holds the ratio
of the two areas to 0.5 or less, and the caparea bench of the column
configuration measures it.

2. MiM twin
-----------

``mimcap_array`` is drawn by ``coomcap.primitives.mimcap`` from its schematic.
Every unit is a square cap_mim_m3_1 of W = L = 3.74 um. The top plate (capm,
reached through via3 from met4) carries T1 or X, and the bottom plate (met3)
carries A, B or F, so the bottom plate's capacitance to the substrate loads the
driven side. The device sizes are set below the MOS array's extracted
capacitances by the twin's own wiring, so that the extracted groups match.

The rules that set its size are listed below. They are the kit's, from the
KLayout deck that ``signoff`` runs, except where Magic's rule is wider.

.. list-table::
   :header-rows: 1

   * - Rule
     - Value
   * - capm width (capm.1)
     - 1.0 um
   * - capm to capm (capm.2a)
     - 0.84 um
   * - bottom plate to bottom plate (capm.2b)
     - 1.2 um
   * - met3 around capm (capm.3)
     - 0.14 um
   * - capm around via3, and capm to via3 (capm.4, capm.5)
     - 0.14 um
   * - via2 to capm (Magic only)
     - 0.14 um
   * - met3 of another net to capm (Magic only)
     - 1.34 um

Neighbouring units on one bottom-plate net share their plate and sit 0.84 um
apart. Units on different nets sit 1.48 um apart, and the outer columns keep
1.745 um to the dummies because of their bottom-plate tabs and Magic's
1.34 um rule. Each dummy is a capm of the least width, 1.0 um, as tall as a
unit, with both plates on VSS. These spacings and sizes were measured on the
capm shapes of the GDS that ``make`` drew at commit 4a5c8e6.

3. Stacked build
----------------

``moscap_stack_nvt`` is the dense nvt array of ``coomcap.primitives.moscap``
drawn with its S/D buses on met1 instead of met3, and with a cap_mim_m3_1 unit
over each MOS unit, drawn by ``coomcap.primitives.stack``. Every MiM unit is in
parallel with the MOS unit under it, so C1a, C1b and C2 keep their ratio, and
the half turn still maps each C1a unit onto a C1b unit. The device sizes below
are read from its schematic, and the cell size is the bounding box of the GDS
that ``make`` drew at commit 4a5c8e6, whose area the sign-off run of that
commit also prints.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
   * - MOS units of C1a, C1b, C2
     - 4, 4, 8 units of 2 fingers x W 3.0 um x L 0.9 um, nfet_03v3_nvt
   * - Dummies
     - 8 fingers of unit size, one column at each side
   * - MiM units of C1a, C1b, C2
     - 4, 4, 8 units of 2.47 um x 2.47 um, cap_mim_m3_1
   * - Cell
     - 17.15 um x 15.87 um = 272.17 um²

The bottom plate (met3) of each MiM unit is on its group's S/D net and the top
plate (capm, via3, met4) on the gate net. The plates' capacitance to the
substrate and to the ground tracks below then lands on A, B and F, which the
switches drive, and not on the summing node X. The extracted X-to-VSS
capacitance is 4.4 fF, against 7.6 fF in ``moscap_nvt`` (``signoff run
signoff/primitives.toml`` in ``make`` at commit 4a5c8e6,
``build/signoff/primitives/netlists/``). The MiM units are as
large as Magic's 1.34 um rule allows next to the met3 landings of the gate
nets.

The cv bench of the primitive library printed the figures below
(``signoff run signoff/primitives.toml`` in ``make`` at commit 4a5c8e6,
``build/signoff/primitives/spec/cv/CORNER/post.log``). The MiM share raises
the density and divides a1 by the ratio of the total to the MOS capacitance.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - C1a, C1b, C2 of moscap_stack_nvt
     - 128.2, 128.2, 256.5 fF
     - 138.0, 138.0, 276.1 fF
     - 119.8, 119.8, 239.7 fF
   * - split_error_stack_pct
     - 0.000
     - 0.000
     - 0.000
   * - density_stack_ff_um2
     - 1.884
     - 2.028
     - 1.761
   * - a1_stack_per_v
     - 0.0609
     - 0.0680
     - 0.0506
   * - a1_nvt_per_v of moscap_nvt
     - 0.1165
     - 0.1444
     - 0.0878

The stacked build breaks the kit's rule capm.10, which keeps every edge of
nwell, diff, tap, poly, li and met1 from under a capm. The deck that
``signoff`` runs and Magic's rules do not check it, so ``make`` runs
``coomcap.checks.capmcheck`` on ``mimcap_array`` and ``residue_amp`` in its
place, and the caparea bench runs the same check on each MOS build. In the
sign-off run of the column configuration at commit 4a5c8e6 the bench printed
capm10_edges_moscap_stack_nvt = 368 and capm10_edges_cap_array = 0. The check,
run at commit 3f455f3 on the GDS of that run, passes ``mimcap_array`` and
``residue_amp`` and splits the 368 edges of ``moscap_stack_nvt`` into 32 of
diff, 60 of poly, 108 of li and 168 of met1, because the poly and the diffusion
of the MOS columns run under every unit. A MiM unit over a MOS capacitor must
lie over uniform layers, which these units cannot. The stacked build is
therefore kept as a drawn study and listed in ``signoff/pending``, and it is
left out of the best ratio.

4. Method
---------

The caparea bench (``benches/caparea.py``) runs at each corner on the
extracted cells. It measures C1a, C1b and C2 of each build in one ngspice AC
run, with the gates at 1.30 V, the S/D at 0.60 V and the charge read in both
gate lines, and takes each area from the bounding box of the GDS top cell. It
prints the area per fF of each MOS build over that of the MiM twin as
plain_to_mim and stacked_to_mim. It prints the smaller ratio of the builds that
keep capm.10 as mos_to_mim, so a build that cannot be made never sets it.

The bench fails on a missing layout, a cell missing from the netlist, a build
without its capacitors in the extracted netlist, a C1a that differs from C1b by
more than 2 %, and a C2 that differs from twice C1a by more than 2 %. At the
typical corner it also fails when the C1 + C2 of a MOS build differs from that
of the MiM twin by more than 2 %. Against tt, the C1 + C2 of ``mimcap_array``
moves by +16.1 % at ss_hot and −14.5 % at ff_cold with the kit's cap corner,
and that of ``cap_array`` by −1.5 % and +1.6 % (the C1 + C2 rows of Section 5).
Equal builds therefore cannot stay within 2 % at ss_hot and ff_cold, and the
ratio there is taken per fF. A unit test holds the ratio to a hand calculation
from drawn boxes.

5. Results
----------

The caparea bench printed the figures below (``signoff run
signoff/column.toml`` in ``make`` at commit 4a5c8e6,
``build/signoff/column/spec/caparea/CORNER/command.log``). Each ratio is the
area per fF of the build over that of the MiM twin.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ff_cold
   * - C1 + C2 of cap_array
     - 511.6 fF
     - 504.0 fF
     - 519.7 fF
   * - C1 + C2 of mimcap_array
     - 511.6 fF
     - 594.0 fF
     - 437.5 fF
   * - C1 + C2 of moscap_stack_nvt
     - 512.8 fF
     - 552.1 fF
     - 479.2 fF
   * - plain_to_mim
     - 0.775
     - 0.914
     - 0.653
   * - stacked_to_mim
     - 0.553
     - 0.597
     - 0.506
   * - mos_to_mim (capacitor_area)
     - 0.775
     - 0.914
     - 0.653

The same run printed the areas, 380.6 um² for ``cap_array``, 490.8 um² for
``mimcap_array`` and 272.2 um² for ``moscap_stack_nvt``.

The stretch row capacitor_area is missed. The sign-off report of that run gives
its worst figure, 0.914 at ss_hot, and the best is 0.653 at ff_cold, with 0.775
at tt. The native device gives about 3.1 fF/um² of gate (``ngspice -b
benches/cv_unit.sp`` at commit 3f455f3 printed 122.259 fF for the 39.6 um² of
C1a's sixteen bare fingers at tt). Its contacted S/D strips, gate bars and
guard ring bring the whole cell to 1.34 fF/um², against 1.04 fF/um² for a MiM
array whose units on different nets must stand 1.48 um apart (C1 + C2 over the
area of each cell at tt, from the table and areas above). Only a MiM share over
the MOS units could reach 0.5, and the kit's rule capm.10 forbids a capm over
the edges of the MOS layers, so the stacked build's 0.553 cannot be made.

6. Not run
----------

The items below were not run.

- The builds' C–V study, Equation (3) comparison and ramps, which were made on
  ``moscap_nvt`` (C–V study of the MOS capacitors, Sections 3 and 5, and Ramp
  study of the cyclic loop, Section 3).
- Mismatch of the MiM units, and of the MiM share of the stacked build.
