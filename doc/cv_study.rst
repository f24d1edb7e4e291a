.. ----------------------------------------------------------------------------
.. cv_study.rst
.. Gate bias, voltage coefficient and Equation (3)
.. ----------------------------------------------------------------------------

=========================================
C–V study of the MOS capacitors
=========================================

1. Design
---------

The gates of C1a and C1b sit on the top plate T1 and the gates of C2 on the
summing node X, so every capacitor of the stage has its gate near VX and its
S/D on the signal, between VRL = 0.3 V and VRH = 0.9 V. The capacitance follows
the voltage V from gate to S/D, as in Equation (1) of the reference paper, and
with the gate at VX that voltage runs from VX − 0.9 V to VX − 0.3 V. This study
sets VX and the body connection of the column's array, measures the voltage
coefficient a1 of both flavours, and checks Equation (3) of the reference
paper against a transistor-level amplify phase. It also gives the edges of
the redundancy window that the fitted C–V law leaves.

Every figure below was printed by ``make study`` at commit ea1d18e, on the
dense arrays of the library, in the file of ``build/study/`` that each section
names, except where a sign-off run is named instead. VX = 1.30 V and the body
at ground are the settings of Section 4.

2. Method
---------

The conditions of the C–V sweep are listed below.

.. list-table::
   :header-rows: 1

   * - Item
     - Setting
   * - Cells
     - ``moscap_nvt`` and ``moscap_lvt``, extracted by ``signoff extract``
   * - Gate voltage VX
     - 1.20 V, 1.25 V, 1.30 V and 1.35 V, from a fixed source
   * - S/D voltage
     - 0.30 V to 0.90 V in 0.05 V steps
   * - Corners
     - tt at 27 °C, ss at 85 °C with high resistors and capacitors, ff at
       −40 °C with low ones, as the sign-off takes them
   * - Body
     - at ground, and for nfet_03v3_nvt also tied to the S/D of its own group
   * - Measurement
     - 1 V AC at 1 MHz on one group's S/D, charge read in both gate lines
   * - Fits
     - C(V) = C0(1 + a1 V) and C0(1 + a1 V + a2 V²), V = VX − V(S/D)

The tied body stands for a build in deep N-well, which is not drawn. It is
simulated by moving the body terminal of every active unit of the extracted
array onto the S/D net of its group, with the dummies and the wiring
capacitance left as extracted. The charge is read in both gate lines because
T1 and X are joined in the amplify phase, so a coupling from a group's S/D to
either gate acts as part of that group.

3. Results
----------

3.1 nfet_03v3_nvt
~~~~~~~~~~~~~~~~~

The table below gives a1 of the order-1 fit and the fall of C1 + C2 from
S/D = 0.3 V to 0.9 V (``make study`` at commit ea1d18e,
``build/study/cv.txt``). a1 is the figure of the reference paper's model.

.. list-table::
   :header-rows: 1

   * - Body
     - VX
     - a1 tt
     - a1 ss_hot
     - a1 ff_cold
     - Fall tt
     - Fall ss_hot
     - Fall ff_cold
   * - ground
     - 1.20 V
     - 0.197/V
     - 0.235/V
     - 0.155/V
     - 11.9 %
     - 13.4 %
     - 10.0 %
   * - ground
     - 1.25 V
     - 0.150/V
     - 0.183/V
     - 0.114/V
     - 9.1 %
     - 10.6 %
     - 7.3 %
   * - ground
     - 1.30 V
     - 0.116/V
     - 0.144/V
     - 0.088/V
     - 7.1 %
     - 8.5 %
     - 5.6 %
   * - ground
     - 1.35 V
     - 0.093/V
     - 0.116/V
     - 0.070/V
     - 5.7 %
     - 6.9 %
     - 4.4 %
   * - tied
     - 1.20 V
     - 0.081/V
     - 0.100/V
     - 0.061/V
     - 5.0 %
     - 6.0 %
     - 3.9 %
   * - tied
     - 1.25 V
     - 0.066/V
     - 0.082/V
     - 0.049/V
     - 4.0 %
     - 4.9 %
     - 3.1 %
   * - tied
     - 1.30 V
     - 0.055/V
     - 0.068/V
     - 0.042/V
     - 3.3 %
     - 4.1 %
     - 2.6 %
   * - tied
     - 1.35 V
     - 0.046/V
     - 0.058/V
     - 0.036/V
     - 2.8 %
     - 3.5 %
     - 2.2 %

The cv bench of the primitive library, a second simulation of the same array,
printed a1_nvt_per_v = 0.11649 at tt, 0.144396 at ss_hot and 0.0877698 at
ff_cold in ``signoff run signoff/primitives.toml`` in ``make`` at commit
4a5c8e6 (Split MOS-capacitor arrays, Section 4.1). These round to the a1 of the
order-1 fits in Section 5.1, 0.1165/V, 0.1444/V and 0.0878/V, and the arrays
are drawn alike at both commits. The capacitance falls less as VX rises,
because the channel is held deeper in inversion, and tying the body to the S/D
halves a1 at every corner. ss_hot has the largest a1 and ff_cold the smallest.
At VX = 1.35 V and tt the fall is 5.7 % with the body at ground and 2.8 % tied,
which agrees with the sweeps made for the plan (coomcap column ADC
architecture, Section 3.1).

The order-2 fits at VX = 1.30 V with the body at ground are given below
(``make study`` at commit ea1d18e, ``build/study/cv.txt`` and
``build/study/cv/fits.csv``). They are the laws that the behavioural loop
uses.

.. list-table::
   :header-rows: 1

   * - Corner
     - Group
     - C0
     - a1
     - a2
     - C at 0.3 V
     - C at 0.9 V
   * - tt
     - C1a, C1b
     - 104.20 fF
     - 0.521/V
     - −0.278/V²
     - 129.88 fF
     - 120.60 fF
   * - tt
     - C2
     - 208.47 fF
     - 0.521/V
     - −0.278/V²
     - 259.82 fF
     - 241.28 fF
   * - ss_hot
     - C1a, C1b
     - 97.99 fF
     - 0.652/V
     - −0.346/V²
     - 128.37 fF
     - 117.44 fF
   * - ss_hot
     - C2
     - 196.05 fF
     - 0.651/V
     - −0.346/V²
     - 256.82 fF
     - 234.95 fF
   * - ff_cold
     - C1a, C1b
     - 111.65 fF
     - 0.374/V
     - −0.199/V²
     - 131.54 fF
     - 124.22 fF
   * - ff_cold
     - C2
     - 223.38 fF
     - 0.374/V
     - −0.199/V²
     - 263.16 fF
     - 248.51 fF

C0 of the order-2 fit is an extrapolation to V = 0, 0.4 V below the nearest
point of the sweep, so its a1 and a2 trade against each other and describe the
curve only inside the sweep. The loop holds each law to the swept span and
keeps the capacitance at its edge value beyond it.

C1a equals C1b to every printed digit, and C1 = C1a + C1b falls short of C2
by 0.03 % at every corner, VX and body connection (C1/C2 = 0.9997 from the
order-1 fits at VX = 1.30 V, as ``build/study/equation3.txt`` prints it). The
units are equal in number and size, and the 4 x 4 pattern balances the wiring
from the S/D tracks to the gates (Split MOS-capacitor arrays, Sections 3.3 and
4.2).
Section 6 and the ramp study give its effect.

3.2 nfet_01v8_lvt
~~~~~~~~~~~~~~~~~

The lvt array leaves inversion inside the signal range, so its C(V) is not
near a straight line. C0 of the order-1 fit of C1 + C2 lies between −96 fF
and +126 fF, against 571 fF to 606 fF at S/D = 0.3 V, and its a1 swings from
−66/V to +140/V across the corners and gate voltages, which makes a1
meaningless for this flavour. The slope below is the fall from S/D = 0.3 V to
0.9 V divided by the mean of the two capacitances and by 0.6 V, which equals
a1 for a straight line and serves in its place. The body is at ground, and the
figures are those of C1 + C2 (``make study`` at commit ea1d18e,
``build/study/cv.txt``).

.. list-table::
   :header-rows: 1

   * - VX
     - Corner
     - C at 0.3 V
     - C at 0.9 V
     - Fall
     - Slope
   * - 1.30 V
     - tt
     - 594.21 fF
     - 237.85 fF
     - 60.0 %
     - 1.43/V
   * - 1.30 V
     - ss_hot
     - 585.65 fF
     - 260.79 fF
     - 55.5 %
     - 1.28/V
   * - 1.30 V
     - ff_cold
     - 602.72 fF
     - 198.79 fF
     - 67.0 %
     - 1.68/V
   * - 1.35 V
     - tt
     - 598.91 fF
     - 279.37 fF
     - 53.4 %
     - 1.21/V

The fall at VX = 1.35 V and tt is 53 % with L = 0.45 um. The nvt slope at
VX = 1.30 V and tt is 0.123/V by the same measure, so the lvt flavour varies
about twelve times as much and cannot serve as C1 or C2 at a 1.5 V supply.

4. Choice of VX and body
------------------------

The column uses VX = 1.30 V with the body at ground, for the reasons below.
The figures are those of Section 3.1 (``make study`` at commit ea1d18e,
``build/study/cv.txt``).

- a1 at 1.35 V is only 20 % below that at 1.30 V, and both are about twice the
  0.055/V at which the INL stretch row would hold without correction (coomcap
  column ADC architecture, Section 3). The bow must therefore be corrected from
  the fitted a1 in either case, and that correction works for any a1 that is
  known.
- VX = 1.30 V keeps 125 mV between VX and the lowest supply (1.425 V at
  ss_hot), against 75 mV at 1.35 V. The amplifier's NMOS input pair, its
  folding PMOS sources and the PMOS top-plate switches all work from that
  margin.
- Tying the body halves a1 (0.055/V at tt) but needs one isolated p-well in
  deep N-well for each of C1a, C1b and C2, because each body follows its own
  S/D. The kit's rules space deep N-well 6.3 um apart (dnwell.3) with a width
  of 3 um or more (dnwell.2) and an N-well ring over its edge (nwell.5), which
  costs more of a 40 um column than the density target of the array allows.
- Below 1.30 V the fall grows to 9.1 % to 13.4 % and a1 to 0.150/V to
  0.235/V at tt and ss_hot, which narrows the redundancy window further.

5. Equation (3)
---------------

5.1 Levels
~~~~~~~~~~

With the gate at VX and C1 = C2 sharing one law, charge conservation at the
summing node gives q(V1) = q(V0) + (C1/C2)(q(V0) − q_D) for one amplify phase,
with q(V) = V + (a1/2)V² from Equation (2) and V = VX − V(S/D). q_D is the
level of decision D. For D = 0 and 2 it is q of the gate-to-S/D voltage at VRL
(1.00 V) or VRH (0.40 V). For D = 1 the two halves hold one reference each, so
the level is the mean of the two, (VH + VL)/2 + a1(VH² + VL²)/4. The
reference paper prints a1(VH² + VL²)/2 for that term.

The levels per C0 are given below (``make study`` at commit ea1d18e,
``build/study/equation3.txt``).

.. list-table::
   :header-rows: 1

   * - Corner
     - a1
     - D = 0
     - D = 1, integrated
     - D = 1, printed
     - D = 2
   * - tt
     - 0.1165/V
     - 1.05825 V
     - 0.73378 V
     - 0.76756 V
     - 0.40932 V
   * - ss_hot
     - 0.1444/V
     - 1.07220 V
     - 0.74187 V
     - 0.78375 V
     - 0.41155 V
   * - ff_cold
     - 0.0878/V
     - 1.04388 V
     - 0.72545 V
     - 0.75091 V
     - 0.40702 V

5.2 Transistor-level amplify phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bench ``benches/aphase.sp`` samples a voltage v0 on the extracted
``moscap_nvt`` with T1 and X reset to VX, then runs one amplify phase with C1a
and C1b on VRH or VRL by D and C2 from VOUT to X. The top-plate switches open
5 ns before the bottom-plate switches, and the phase is 200 ns long. The
switches are the extracted ``switch_p`` cells on T1 and X and ``switch_tg`` on
the S/D side. The amplifier is a behavioural stand-in with a gain of 10⁴,
which this study bench allows. Each point is run once with those switches and
once with ideal switches of 100 ohm, so the charge that the switches inject can
be told apart from the capacitor law.

The residues at the three points whose ideal result is 0.600 V are given
below (``make study`` at commit ea1d18e, ``build/study/aphase.txt`` and
``build/study/equation3.txt``). The errors are those of each prediction
against the run with ideal switches. All predictions use the corner's fitted
C1/C2 (0.9997 at every corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - D, v0
     - Extracted switches
     - Ideal switches
     - Linear
     - Eq. (3), /4
     - Eq. (3), /2
     - Loop
   * - tt
     - 0, 0.45 V
     - 0.607154 V
     - 0.601102 V
     - −1.10 mV
     - +1.27 mV
     - +1.27 mV
     - −0.27 mV
   * - tt
     - 1, 0.60 V
     - 0.611215 V
     - 0.604434 V
     - −4.43 mV
     - +0.41 mV
     - +31.71 mV
     - +0.37 mV
   * - tt
     - 2, 0.75 V
     - 0.612182 V
     - 0.603985 V
     - −3.99 mV
     - −1.52 mV
     - −1.52 mV
     - −0.01 mV
   * - ss_hot
     - 0, 0.45 V
     - 0.607574 V
     - 0.601344 V
     - −1.34 mV
     - +1.56 mV
     - +1.56 mV
     - −0.28 mV
   * - ss_hot
     - 1, 0.60 V
     - 0.612720 V
     - 0.605445 V
     - −5.45 mV
     - +0.46 mV
     - +38.60 mV
     - +0.40 mV
   * - ss_hot
     - 2, 0.75 V
     - 0.613038 V
     - 0.604828 V
     - −4.83 mV
     - −1.83 mV
     - −1.83 mV
     - −0.04 mV
   * - ff_cold
     - 0, 0.45 V
     - 0.607031 V
     - 0.600882 V
     - −0.88 mV
     - +0.93 mV
     - +0.93 mV
     - −0.23 mV
   * - ff_cold
     - 1, 0.60 V
     - 0.610005 V
     - 0.603392 V
     - −3.39 mV
     - +0.33 mV
     - +24.33 mV
     - +0.31 mV
   * - ff_cold
     - 2, 0.75 V
     - 0.610748 V
     - 0.603011 V
     - −3.01 mV
     - −1.11 mV
     - −1.11 mV
     - +0.03 mV

"Linear" is v0 + (v0 − VDAC) with no voltage coefficient, "Eq. (3)" the
order-1 model with the integrated (/4) and printed (/2) mid-point term, and
"Loop" one amplify phase of the behavioural loop with the order-2 laws of
C1a, C1b and C2.

The printed coefficient of the mid-point term does not hold. With /2 the D = 1
residue is 24 mV to 39 mV away from the simulation at every corner and every
D = 1 point, while the integrated /4 lands within 0.46 mV at the primary points
and within 0.52 mV at all nine D = 1 points. The order-1 model leaves up to
1.8 mV at D = 0 and D = 2 at the primary points, and up to 2.3 mV at the
points 50 mV beside them, because the C–V law is curved (a2 < 0). The order-2
laws in the loop hold every one of the 27 points within 0.53 mV.

5.3 Switch charge
~~~~~~~~~~~~~~~~~

The extracted switches add 5.9 mV to 8.7 mV to every residue at each of the
three corners (``make study`` at commit ea1d18e, column ``inject`` of
``build/study/equation3.txt``). When the PMOS top-plate switches open, X jumps
by 13.6 mV to 15.5 mV (column ``held_mv`` of ``build/study/aphase.txt``), and
that charge reaches VOUT in the amplify phase. The added error grows with D. At
the primary points it is 1.59 mV to 2.15 mV larger at D = 2 than at D = 0, and
over the nine points of a corner it spans 2.39 mV to 2.79 mV, so it is not a
pure offset. It exceeds the 5 mV term for kickback and charge injection in the
threshold budget (coomcap column ADC architecture, Section 8.2), and it stays
in ``signoff/pending`` as a miss for the column's switch bank. The ``switch_p``
specimen (two fingers of W = 2 um, L = 0.35 um) has 1.99 kohm at ss_hot, about
a twentieth of the 40 kohm that the 10 ns sampling RC allows (devices bench in
``signoff run signoff/primitives.toml`` in ``make`` at commit 4a5c8e6, and
Matched devices, switches, guard rings, Section 6), so a smaller top-plate
switch is the first remedy. At 85 °C and 1.425 V with tt and ff transistors,
the off top-plate ``switch_p`` from T1 to VX conducts while the amplify phase
lifts T1 above VDD, so the residue error that depends on D fails there.

6. Redundancy window
--------------------

Each comparator threshold was stepped in 1 mV steps in the behavioural loop
until the converter first missed a code (``make study`` at commit ea1d18e,
``build/study/edges.txt``). The table gives that step for each threshold and
sense. The hand edge is where a residue just reaches VRL or VRH in the charge
domain, from the order-2 law of C2 at the corner. "mos" uses that law for all
three groups with C1 = C2, and "extracted" the three fitted laws as they are.

.. list-table::
   :header-rows: 1

   * - Corner
     - Case
     - Lower −
     - Lower +
     - Upper −
     - Upper +
   * - all
     - linear capacitors
     - −77 mV
     - +76 mV
     - −76 mV
     - +77 mV
   * - tt
     - hand edge
     - −77.8 mV
     - +70.2 mV
     - −79.8 mV
     - +70.5 mV
   * - tt
     - mos
     - −80 mV
     - +72 mV
     - −81 mV
     - +73 mV
   * - tt
     - extracted
     - −80 mV
     - +72 mV
     - −81 mV
     - +73 mV
   * - ss_hot
     - hand edge
     - −78.4 mV
     - +69.2 mV
     - −80.8 mV
     - +69.6 mV
   * - ss_hot
     - mos
     - −81 mV
     - +71 mV
     - −82 mV
     - +72 mV
   * - ss_hot
     - extracted
     - −81 mV
     - +71 mV
     - −82 mV
     - +72 mV
   * - ff_cold
     - hand edge
     - −77.2 mV
     - +71.3 mV
     - −78.7 mV
     - +71.6 mV
   * - ff_cold
     - mos
     - −80 mV
     - +73 mV
     - −80 mV
     - +74 mV
   * - ff_cold
     - extracted
     - −80 mV
     - +73 mV
     - −80 mV
     - +74 mV

In the mos case missing codes begin 1.2 mV to 2.8 mV beyond the hand edge,
because a residue must pass VRL or VRH by enough to remove a whole code. With
C1/C2 = 0.9997 the extracted laws give the same edges as the mos case at every
corner. The narrow side of the window is the positive one, +69.2 mV to +71.6 mV
at the hand edge, and the wide side lies at −77.2 mV to −80.8 mV. A threshold
fault planted at +90 mV and −100 mV lies beyond every edge. The 50 mV threshold
budget of the plan (coomcap column ADC architecture, Section 8.2) closes
against the narrow side at every corner.

7. Not run
----------

The items below were not run in this study.

- The amplify phase with the body tied to S/D, and with the lvt array.
- The amplify phase with the column's own amplifier, which comes with the
  column.
- A capacitance error per unit in the cv bench of the primitive library. The
  model exists in ``coomcap.study.mismatch`` and is used by the ramp study.
- The crossings other than 85 °C at 1.425 V. That crossing fails, as
  Section 5.3 says.
