.. ----------------------------------------------------------------------------
.. design_review.rst
.. Findings on the column plan and the state of their tests
.. ----------------------------------------------------------------------------

=============
Design review
=============

1. Scope
--------

The plan of the 9-bit 1.5-bit/cycle cyclic ADC column with MOS capacitors
(coomcap column ADC architecture) was read against the requirements before
design work began. Concrete cases were worked through it, its budgets were
recomputed, and only faults that could be shown with a failing case were
kept. The findings and their failing cases are those of Design review of the
column ADC plan, Sections 1 and 3. Their figures were worked out from the
plan, and those of D1 from the first arrays, and no run is named for them.

Each finding was read against the plan, and the plan was changed for every one
of them (coomcap column ADC architecture, Sections 2, 3, 4, 6 and 8). No
requirement was eased. Two derived rows were added to the specification before
design work started: carry_codes, and the wider 0.28 V to 0.92 V output range
of amplifier_gain.

Built today are the primitive library (the split MOS-capacitor arrays, the
common-centroid pair, the current mirrors, the switches and the guard rings
with their check), the behavioural loop with the C–V and ramp studies, the
column's capacitor array ``cap_array`` with its MiM twin ``mimcap_array`` and
its stacked twin ``moscap_stack_nvt``, the residue amplifier ``residue_amp``
and the comparator pair ``comparator_pair``. The column's other parts (the
top-plate switches, DAC steering gates, input select, output hold, load and
bias) are not built, and neither are the column itself, its conversion,
linearity and noise benches, or the digital logic. The last column of each
table says which part of the test that a finding needs is built and run, and
which is not, with the row of ``signoff/pending`` that holds the rest.

Figures are named with the run that made them. "Column run at 4a5c8e6" is
``signoff run signoff/column.toml`` in ``make`` at commit 4a5c8e6, and
"primitives run at 4a5c8e6" is ``signoff run signoff/primitives.toml`` in the
same ``make``. "Study run at ea1d18e" is ``make study`` at commit ea1d18e. One
LSB is 1.172 mV.

2. Findings of the first review
-------------------------------

The findings, their fixes and the state of the test or run that each needs
are listed below.

.. list-table::
   :header-rows: 1
   :widths: 13 31 8 25 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1. Comparator thresholds never reach DNL
     - A lower comparator moved by +90 mV gives D1 = 0 at VIN = 0.600 V with a
       residue near 0.91 V, and codes 256 to about 272 disappear. The planned
       loop still decided at 0.525 V and 0.675 V, so dnl and dnl_mc stayed
       clean.
     - high
     - The linearity command measures both trip points of the comparators in
       the extracted column, at the same corner and sample, and the loop
       decides at them.
     - Partly built. The loop decides at the trip points that it is given,
       and unit tests (``tests/test_loop.py``) place each threshold just
       inside and just outside each window edge, in both signs, with linear
       and with MOS capacitors. The threshold patch moves the VCL comparator
       past the window on the comparator bench (R6). Not built: the trip
       points measured in the column by the linearity bench
       (unbuilt:bench:linearity), and the ``[[fault]]`` entry that must fail
       dnl (unbuilt:fault:comparator_threshold).
   * - R2. Merged halves cannot move DNL
     - With C1a and C1b merged and D = 1 taken from a 0.6 V reference, the
       mid-point moves by (a1/2)(0.3 V)², about 4 mV or 1.7 LSB at the
       first-stage transitions for a1 = 0.09/V. The loop built the D = 1
       level from the two halves and could not see this.
     - high
     - The three DAC charge levels are taken from one transistor-level A-phase
       run of the extracted column for each of D = 0, 1 and 2.
     - Partly built. The loop takes the three DAC levels as inputs, and a
       unit test holds the DNL of a mid-point moved by 0.5 LSB to the
       calculated figure. Merged halves give 3.7 LSB at the 0.45 V ramp at tt
       (study run at ea1d18e, Ramp study of the cyclic loop, Section 3). Not
       built: the levels from A-phase runs of the extracted column
       (unbuilt:bench:linearity), and the fault for DNL
       (unbuilt:fault:merged_halves_dnl).
   * - R3. A ramp at 0.6 V cannot see the split
     - Sixty 1 LSB steps around 0.6 V span 0.565 V to 0.635 V, inside the D1
       thresholds (0.525 V, 0.675 V) and the D2 thresholds (0.5625 V,
       0.6375 V). C1a and C1b are never switched apart in the first two
       cycles, and merged halves show only about 0.44 LSB.
     - high
     - Every ramp and the carry inputs of the conversion bench are centred
       on 0.525 V and 0.675 V as well as on 0.6 V.
     - Partly built. The ramps are run at every centre in the ramp study
       (study run at ea1d18e, Ramp study of the cyclic loop, Section 3). At
       tt merged halves give 0.47 LSB at 0.6 V, 1.9 LSB at 0.525 V and
       3.7 LSB at 0.45 V, and miss codes at 0.675 V and 0.75 V, while split
       halves stay at 0.006 LSB or less at all five centres. Not built: the
       carry inputs of the conversion bench (unbuilt:bench:conversion).
   * - R4. Kit Monte Carlo leaves MOS capacitors matched
     - nfet_03v3_nvt varies only its threshold, about 2.9 mV for a
       9 um × 0.9 um unit, which slides a C–V curve held in inversion and
       moves C1/C2 by about 0.01 %. The 30 samples of dnl_mc repeat the
       nominal case, and no sample misses codes before calibration.
     - high
     - The cv and linearity commands add a capacitance error to each unit,
       drawn from SIGNOFF_SEED with a sigma of 0.58 %/sqrt(W·L), the kit's
       unused oxide-thickness mismatch constant for the 3.3 V oxide. If no
       9-bit sample misses codes, the calibration test also runs at 12 bits
       in the behavioural loop and the 9-bit miss is listed.
     - Partly built. ``coomcap.study.mismatch`` draws the error for each
       unit, and the Monte Carlo of the ramp study prints the spread of
       C1/C2, the split error, the uncalibrated DNL and the missing codes of
       30 samples in the behavioural loop (study run at ea1d18e, Ramp study
       of the cyclic loop, Section 5). No sample misses codes, which is
       listed as miss:study:mc_missing_codes. Not built: the error in the cv
       bench (C–V study of the MOS capacitors, Section 7), the linearity
       bench at 30 seeds (unbuilt:bench:linearity) and the calibration test
       (unbuilt:bench:calibration_test).
   * - R5. Threshold budget did not close
     - A comparator at the 60 mV limit, plus 1.1 times a 17 mV amplifier
       offset, plus a few mV of kickback, reaches about 82 mV against a
       ±75 mV window. With MOS capacitors the narrow side of the window is
       only about 70 mV (R6).
     - high
     - The threshold error is budgeted at 50 mV at 3 sigma, with a comparator
       design target of 25 mV inside the 60 mV comparator_offset limit.
     - Partly built. The narrow side of the window lies at +69.2 mV to
       +71.6 mV over the three corners (study run at ea1d18e, C–V study of
       the MOS capacitors, Section 6), so the 50 mV budget closes there. On
       the extracted comparator pair, mean ± 3 sigma of 30 samples lies
       inside −8.0 mV to +23.9 mV at every corner in the column run at
       4a5c8e6, inside the 25 mV target, and the row comparator_offset
       holds it. With 1.1 times the amplifier offset of 8.46 mV at 3 sigma
       and a kick that moves the thresholds by 0.2 mV or less, from the same
       run, the measured terms add to 33.4 mV (Comparator pair, Sections 4
       to 6). Not built: the linearity bench with measured thresholds and
       offsets at 30 samples (unbuilt:bench:linearity).
   * - R6. Redundancy window not symmetric
     - The conversion is linear in q, not in V. With a1 near 0.1/V the lower
       threshold can move +70 mV or −79 mV before a residue runs past VRL or
       VRH, so a fault planted at ±77 mV may pass, and a forced D1 = 0 at
       0.6 V during calibration already leaves the window.
     - medium
     - The window edges are computed from the fitted a1 at each corner and
       stated in the datasheet. The threshold fault is planted beyond the
       wider edge, and the forced calibration input is held between about
       0.45 V and 0.59 V.
     - Partly built. The loop steps each threshold in 1 mV steps at each
       corner with the fitted laws and records where missing codes begin
       (study run at ea1d18e, C–V study of the MOS capacitors, Section 6).
       The comparator_threshold patch moves the VCL threshold to +146.9 mV
       on the schematic at tt, past the wider edge (Comparator pair,
       Section 7, from ``tests/test_comparator.py`` at commit f65a7c3). A
       test applies the patch to a copy and holds that threshold past the
       widest edge, 82 mV, on the comparator bench. Not built: the column
       datasheet that gives the edges (unbuilt:doc:datasheet), the ``[[fault]]`` entry
       that must fail dnl (unbuilt:fault:comparator_threshold), and the
       forced calibration input (unbuilt:block:digital).
   * - R7. Amplifier offset moves the end codes
     - An amplifier offset of about 6 mV at 1 sigma shifts the transfer curve
       by about 1.7 times itself, about 29 mV or 25 LSB at 3 sigma. A ramp
       over 0.3 V to 0.9 V then reports codes 0 to 24 missing, and residues
       reach 0.28 V to 0.92 V, outside the range where gain was checked.
     - medium
     - amplifier_gain holds a 0.28 V to 0.92 V output. The linearity ramp
       overdrives the range by the offset budget and judges DNL on the codes
       reached, and the datasheet states the input range that all samples
       reach.
     - Partly built. The amplifier bench on the extracted residue_amp
       gives 62.84 dB at OUT = 0.28 V and 61.39 dB at 0.92 V at ss_hot, and
       the offset bench −0.11 mV ± 8.35 mV at 3 sigma over 30 samples at tt
       (column run at 4a5c8e6, Residue amplifier, Section 4). Not built: the
       overdriven linearity ramp and the codes at 0.300 V and 0.900 V for
       each of 30 seeds (unbuilt:bench:linearity).
   * - R8. No row judged the transistor-level conversion
     - A 150 ns settling time at ss_hot would have printed 370 kS/s although
       no conversion ran at that speed. A transistor-level code 2 LSB away
       from the loop would have left every row passing.
     - medium
     - The derived row carry_codes holds the largest code difference between
       the transistor-level carry inputs and the behavioural loop to 1 LSB.
       rate_ksps is the rate actually run, and is printed as 0 when
       carry_codes fails.
     - Not built. A run of the conversion bench (unbuilt:bench:conversion)
       at ss_hot with the phase shortened until settling breaks must show a
       code difference above 1 LSB and a rate of 0.
   * - R9. Comparators strobed on the sampling edge
     - Each comparator kicks about 0.8 fC (about 4 mV) into VOUT at the
       strobe, and about 1 mV of that depends on the decision. Taken at the
       instant C1 samples VOUT, this is about 0.2 LSB at each D2 transition.
     - medium
     - The comparators are strobed at mid-phase in H and S phases.
     - Partly built. The kickback bench strobes the comparators at
       mid-phase on the extracted amplifier and array. The first comparators,
       with their input pair on VOUT, kicked it by up to 46 mV and moved
       their thresholds by up to +29 mV, far above the plan's estimate
       (``.ci/run`` at commit 68e936a, Comparator pair, Section 5). A static
       preamplifier now isolates VOUT. The kick is 1.5 mV or less, the step
       left when C1 samples at the phase end 0.103 mV or less, and the
       threshold shift 0.2 mV or less at every corner, and the rows
       kick_peak, kick_left and kick_shift hold them under 5 mV (column run
       at 4a5c8e6, Comparator pair, Section 5). Not built: the
       transistor-level conversion with the strobe enabled and disabled
       (unbuilt:bench:conversion).
   * - R10. Shrunk input pair may still meet 60 dB
     - The pair sits near moderate inversion at 10 uA. Shrinking it to
       W = 0.42 um costs about 5 dB and a shorter L a few dB more, so an
       amplifier with 75 dB clean gain would stay above the limit.
     - medium
     - The patch reduces W and L together. If the smallest legal pair still
       meets 60 dB, the fault is listed as a miss with both gains, and the
       clean design is not made weaker.
     - Built. The shrunk-pair fault, W and L of the pair reduced together
       to the smallest pair that the pair primitive draws, gives 58.46, 54.70
       and 58.41 dB at tt, ss_hot and ff_cold against 64.64, 61.39 and
       64.46 dB clean, so amplifier_gain fails at every corner and the faults
       check passes (column run at 4a5c8e6, Residue amplifier, Section 5).
   * - R11. MOS array not denser than MiM
     - A 25 fF nfet_03v3_nvt unit at L = 0.9 um with contacted S/D takes
       about 15.5 um² (1.6 fF/um²), against about 1.4 fF/um² for cap_mim_m3_1
       at its minimum spacing. The area ratio is near 0.9, not 0.5, and the
       lvt flavour is about 2.5 times denser, not 4.
     - medium
     - The plan states the expected ratio and keeps capacitor_area as a
       printed stretch miss. The lvt factor is corrected, and caparea
       compares arrays of equal capacitance, dummies and enclosures.
     - Built. The caparea bench of the column configuration compares
       cap_array and moscap_stack_nvt with the MiM twin mimcap_array at equal
       capacitance at tt, and prints capacitor_area as 0.775 at tt and 0.653
       to 0.914 over the corners, a stretch miss (column run at 4a5c8e6,
       Capacitor builds and their area, Section 5).
       ``tests/test_mimcap.py`` holds the MiM unit pitch to the kit's
       minimum spacings.

3. Second review
----------------

The changed plan was read again against the specification, which gave four
cases (S1 to S4), and the first layouts gave a fifth (D1). A further reading
of the plan against the requirements, with concrete cases worked through by
calculation and with short behavioural models, gave four more (S5 to S8). The
plan was changed for each (coomcap column ADC architecture, Sections 2, 3, 4,
6 and 8), and three derived rows were added to the locked column limits:
range, range_mc and load_current. The findings are listed below with the state
of the test or run that each needs.

.. list-table::
   :header-rows: 1
   :widths: 13 31 8 25 23

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1. Nine decisions cannot round to 9 bits
     - Nine 1.5-bit decisions leave raw steps of 0.5 LSB, and with opposite
       25 mV comparator offsets at the last decision \|DNL\| reaches about
       0.67 LSB.
     - high
     - Twelve decisions in 24 phases of 200 ns (208 kS/s). The calibrated
       sum is rounded once to 9 bits.
     - Partly built. The behavioural loop makes twelve decisions and rounds
       once, and a unit test places every transition of the ideal loop on
       the grid that twelve decisions leave. Not built: the loop run with
       opposite 25 mV offsets at the last decision and the calibration model
       (unbuilt:block:digital), and the linearity bench
       (unbuilt:bench:linearity).
   * - S2. An offset clips the input range unseen
     - An offset that shifts the curve by +30 mV gives the top code from
       0.87 V up, and the DNL rows judge only the codes reached.
     - high
     - S0 samples VIN on C2 and the split mid-point on C1, so the first
       residue is halved, and calibration maps VRL and VRH to the end codes.
       The rows range and range_mc hold the lost range to 1 LSB.
     - Partly built. The loop forms the halved first residue, and a unit
       test checks it. Not built: the calibration of VRL and VRH to the end
       codes (unbuilt:block:digital), and the rows range and range_mc, which
       wait for the linearity bench and the column (column:spec:range,
       column:spec:range_mc).
   * - S3. Slewing at a carry is hidden
     - A larger step 1 % short at ss_hot is about 1 LSB on one side of a
       carry, while the loop uses the DC transfer and every row passes.
     - high
     - The conversion bench records the residue at the end of every A phase
       on both sides of each carry, and the loop takes in their deviations.
     - Partly built. The settle row holds the A-phase settling of the
       extracted residue_amp with the extracted array to 180 ns at every
       corner, 167.1 ns at ss_hot with 86 fF for the comparators and switches
       (column run at 4a5c8e6, Residue amplifier, Section 4). Not built: the
       full-rate residues at the carries (unbuilt:bench:conversion) and
       their use in the linearity loop (unbuilt:bench:linearity).
   * - S4. Load and pixel source unchecked
     - A voltage source at VIN hides a load cascode that collapses at a
       0.3 V line at ss_hot, and 500 fF needs 60 ns of S0 at 5 uA.
     - medium
     - VIN comes through a source follower of kit devices and a stated line
       capacitance, loaded by the column's own sink. load_current holds
       5 uA or more over a 0.3 V to 0.9 V line.
     - Not built (unbuilt:block:column, unbuilt:bench:conversion).
   * - D1. The first arrays were less dense than MiM
     - moscap_nvt held 520 fF in 1270 um² (0.41 fF/um²), because 25
       full-size dummies and buses beside the array took three quarters of
       the cell.
     - high
     - A density target of 1.2 fF/um² over the whole cell, dummies no wider
       than one unit row or column, buses over the units, and a stacked
       MiM-over-MOS build as the rival for the area stretch row.
     - Partly built. The redrawn moscap_nvt reaches 1.34 fF/um² at tt and
       1.32 fF/um² to 1.37 fF/um² over the corners (primitives run at
       4a5c8e6, Split MOS-capacitor arrays, Section 4), and the caparea bench
       compares cap_array and moscap_stack_nvt with the MiM twin
       mimcap_array (R11). Not built: a stacked rival that meets the kit's
       rule capm.10. moscap_stack_nvt breaks it, so the caparea bench leaves
       it out of capacitor_area (miss:primitive:stack_capm10), and the
       cap_mim_m3_2 stack that the plan now names as the rival (coomcap
       column ADC architecture, Section 4.1) is not drawn yet.
   * - S5. No forced-decision input inside the window
     - With D1 forced to 1 the second residue equals VIN, so forcing at VRL
       or VRH puts it on a fixed point, and a −3 mV offset makes every
       measured DAC step about 10 mV wrong.
     - high
     - The forced pairs are converted at VQL = 0.45 V and VQH = 0.75 V.
     - Not built (unbuilt:block:digital).
   * - S6. Calibration noise not budgeted
     - One forced pair measures a step with about 0.5 mV rms of noise, which
       gives a worst \|DNL\| of 0.87 LSB over 30 samples.
     - high
     - Each weight is the mean of 64 forced pairs or more, and the loop gives
       each calibration conversion the measured noise.
     - Not built (unbuilt:block:digital, unbuilt:bench:noise).
   * - S7. One DAC step cannot hold the split mismatch
     - A 0.127 % mismatch between the halves moves the D = 1 level by
       0.19 mV rms, up to 0.5 LSB over 30 samples, and an unbounded
       correction would hide the merged-halves fault.
     - medium
     - The two DAC steps are calibrated apart, and the D = 1 correction is
       bounded to ±1 mV.
     - Partly built. The Monte Carlo of the ramp study gives the
       uncalibrated DNL of 30 samples, worst −0.41 LSB, mostly from C1/C2
       rather than the split (study run at ea1d18e, Ramp study of the cyclic
       loop, Section 5). Not built: the two DAC steps calibrated apart with
       the bounded D = 1 correction (unbuilt:block:digital), and dnl_mc with
       that correction (unbuilt:bench:linearity).
   * - S8. Ramps centred on the old decision inputs
     - With the halved first residue, D1 changes at 0.45 V and 0.75 V, and
       the merged counter-case shows only about 1.9 LSB at 0.525 V and
       0.675 V.
     - medium
     - Ramps and carry inputs at 0.45 V, 0.525 V, 0.6 V, 0.675 V and 0.75 V.
     - Partly built. The ramp study runs all five centres (study run at
       ea1d18e, Ramp study of the cyclic loop, Section 3). Merged halves give
       2.9 LSB to 4.6 LSB at 0.45 V over the corners and miss codes at
       0.75 V. Not built: the carry inputs of the conversion bench
       (unbuilt:bench:conversion).
