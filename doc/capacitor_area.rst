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

``mimcap_array`` is drawn by ``coomcap.mimcap`` from its schematic. Every unit
is a square cap_mim_m3_1 of W = L = 3.74 um. The top plate (capm, reached
through via3 from met4) carries T1 or X, and the bottom plate (met3) carries
A, B or F, so the bottom plate's capacitance to the substrate loads the driven
side. The device sizes are set below the MOS array's extracted capacitances
by the twin's own wiring, so that the extracted groups match.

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
unit, with both plates on VSS.

3. Stacked build
----------------

STACK_TEXT

4. Method
---------

The caparea bench (``benches/caparea.py``) runs at each corner on the
extracted cells. It measures C1a, C1b and C2 of each build in one ngspice AC
run, with the gates at 1.30 V, the S/D at 0.60 V and the charge read in both
gate lines, and takes each area from the bounding box of the GDS top cell. It
prints the area per fF of each MOS build over that of the MiM twin as
plain_to_mim and stacked_to_mim, and the smaller of the two as mos_to_mim.

The bench fails on a missing layout, a cell missing from the netlist, a
build without its capacitors in the extracted netlist, a C1a that differs from
C1b by more than 2 %, and a C2 that differs from twice C1a by more than 2 %.
At the typical corner it also fails when the C1 + C2 of a MOS build differs
from that of the MiM twin by more than 2 %. The MiM capacitance moves by about
12 % with the kit's cap corner and the MOS capacitance by under 2 %, so
equal builds cannot stay within 2 % at ss_hot and ff_cold, and the ratio there
is taken per fF. A unit test holds the ratio to a hand calculation from drawn
boxes.

5. Results
----------

RESULT_TEXT

6. Not run
----------

The items below were not run.

- The builds' C–V study, Equation (3) comparison and ramps, which were made on
  the earlier ``moscap_nvt`` (C–V study of the MOS capacitors).
- Mismatch of the MiM units, and of the MiM share of the stacked build.
