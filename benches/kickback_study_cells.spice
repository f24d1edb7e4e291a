* ----------------------------------------------------------------------------
* kickback_study_cells.spice
* Comparator cells compared by the kickback study
* ----------------------------------------------------------------------------
*
* Each section below defines comparator_pair with the IBIAS port that the
* study decks drive, and is read with .lib FILE SECTION. Candidate 2 is
* doc/kickback_candidate.spice and needs no section.
*
* The first build has no preamplifier. Its wrappers tie IBIAS to VDD, so
* the deck's IBCMP source circulates inside the cell and adds nothing to
* the supply rows.

* ----------------------------------------------------------------------------
* Cores
* ----------------------------------------------------------------------------

* first build of comparator_pair, as at commit b1d4785
.lib first_build_core
.subckt comparator_first VIN VCL VCH STROBE QL QH VDD VSS wpair=2 mpair=4
* VCL comparator: tail and input pair
XL_M0   L_TAIL  STROBE  VSS     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15  m=2
XL_M1   L_P     VIN     L_TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W={wpair}  L=0.8   m={mpair}
XL_M2   L_N     VCL     L_TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W={wpair}  L=0.8   m={mpair}

* VCL comparator: cross-coupled latch
XL_M3   L_ON    L_OP    L_P     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=1     m=4
XL_M4   L_OP    L_ON    L_N     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=1     m=4
XL_M5   L_ON    L_OP    VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5   m=2
XL_M6   L_OP    L_ON    VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5   m=2

* VCL comparator: precharge while STROBE is low
XL_M7   L_ON    STROBE  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35  m=2
XL_M8   L_OP    STROBE  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35  m=2
XL_M9   L_P     STROBE  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35  m=2
XL_M10  L_N     STROBE  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35  m=2

* VCL comparator: output latch and its pull-ups
XL_M11  QL      L_ON    VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5   m=4
XL_M12  L_QB    L_OP    VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5   m=4
XL_M13  QL      L_QB    VSS     VSS  sky130_fd_pr__nfet_01v8     W=1.5  L=2     m=2
XL_M14  L_QB    QL      VSS     VSS  sky130_fd_pr__nfet_01v8     W=1.5  L=2     m=2
XL_M15  QL      L_QB    VDD     VDD  sky130_fd_pr__pfet_01v8     W=1.5  L=1     m=2
XL_M16  L_QB    QL      VDD     VDD  sky130_fd_pr__pfet_01v8     W=1.5  L=1     m=2

* VCH comparator, a copy of the VCL one: tail and input pair
XH_M0   H_TAIL  STROBE  VSS     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15  m=2
XH_M1   H_P     VIN     H_TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W={wpair}  L=0.8   m={mpair}
XH_M2   H_N     VCH     H_TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W={wpair}  L=0.8   m={mpair}

* VCH comparator, a copy of the VCL one: cross-coupled latch
XH_M3   H_ON    H_OP    H_P     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=1     m=4
XH_M4   H_OP    H_ON    H_N     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=1     m=4
XH_M5   H_ON    H_OP    VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5   m=2
XH_M6   H_OP    H_ON    VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5   m=2

* VCH comparator, a copy of the VCL one: precharge while STROBE is low
XH_M7   H_ON    STROBE  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35  m=2
XH_M8   H_OP    STROBE  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35  m=2
XH_M9   H_P     STROBE  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35  m=2
XH_M10  H_N     STROBE  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35  m=2

* VCH comparator, a copy of the VCL one: output latch and its pull-ups
XH_M11  QH      H_ON    VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5   m=4
XH_M12  H_QB    H_OP    VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5   m=4
XH_M13  QH      H_QB    VSS     VSS  sky130_fd_pr__nfet_01v8     W=1.5  L=2     m=2
XH_M14  H_QB    QH      VSS     VSS  sky130_fd_pr__nfet_01v8     W=1.5  L=2     m=2
XH_M15  QH      H_QB    VDD     VDD  sky130_fd_pr__pfet_01v8     W=1.5  L=1     m=2
XH_M16  H_QB    QH      VDD     VDD  sky130_fd_pr__pfet_01v8     W=1.5  L=1     m=2

* end dummies of the layout's rows, each shorted on the strip it shares
XD_L_hold_n     VSS     VSS     VSS     VSS  sky130_fd_pr__nfet_01v8     W=1.5  L=2     m=2
XD_H_hold_n     VSS     VSS     VSS     VSS  sky130_fd_pr__nfet_01v8     W=1.5  L=2     m=2
XD_L_hold_p     VDD     VDD     VDD     VDD  sky130_fd_pr__pfet_01v8     W=1.5  L=1     m=2
XD_H_hold_p     VDD     VDD     VDD     VDD  sky130_fd_pr__pfet_01v8     W=1.5  L=1     m=2
XD_L_pullup     VDD     VDD     VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5   m=2
XD_H_pullup     VDD     VDD     VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5   m=2
XD_L_precharge  VDD     VDD     VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35  m=2
XD_H_precharge  VDD     VDD     VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35  m=2
XD_L_latch_on   L_P     L_P     L_P     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=1     m=2
XD_H_latch_on   H_P     H_P     H_P     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=1     m=2
XD_L_latch_op   L_N     L_N     L_N     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=1     m=2
XD_H_latch_op   H_N     H_N     H_N     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=1     m=2
XD_L_tail       VSS     VSS     VSS     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15  m=2
XD_H_tail       VSS     VSS     VSS     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15  m=2
XD_L_pair       L_TAIL  L_TAIL  L_TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W=2    L=0.8   m=2
XD_H_pair       H_TAIL  H_TAIL  H_TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W=2    L=0.8   m=2
.ends
.endl first_build_core

* candidate 2 with its latch input pair and preamplifier pair sizes free
.lib preamplified_core
.subckt comparator_preamplified VIN VCL VCH STROBE QL QH IBIAS VDD VSS
+ wlatch=1 llatch=1 mlatch=2 wpre=4 mpre=4
* VCL comparator: tail and input pair
XL_M0   L_TAIL  STROBE  VSS     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15  m=2
XL_M1   L_P     L_AP    L_TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W={wlatch} L={llatch} m={mlatch}
XL_M2   L_N     L_AN    L_TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W={wlatch} L={llatch} m={mlatch}

* VCL comparator: cross-coupled latch
XL_M3   L_ON    L_OP    L_P     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=1     m=4
XL_M4   L_OP    L_ON    L_N     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=1     m=4
XL_M5   L_ON    L_OP    VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5   m=2
XL_M6   L_OP    L_ON    VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5   m=2

* VCL comparator: precharge while STROBE is low
XL_M7   L_ON    STROBE  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35  m=2
XL_M8   L_OP    STROBE  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35  m=2
XL_M9   L_P     STROBE  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35  m=2
XL_M10  L_N     STROBE  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35  m=2

* VCL comparator: output latch and its pull-ups
XL_M11  QL      L_ON    VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5   m=4
XL_M12  L_QB    L_OP    VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5   m=4
XL_M13  QL      L_QB    VSS     VSS  sky130_fd_pr__nfet_01v8     W=1.5  L=2     m=2
XL_M14  L_QB    QL      VSS     VSS  sky130_fd_pr__nfet_01v8     W=1.5  L=2     m=2
XL_M15  QL      L_QB    VDD     VDD  sky130_fd_pr__pfet_01v8     W=1.5  L=1     m=2
XL_M16  L_QB    QL      VDD     VDD  sky130_fd_pr__pfet_01v8     W=1.5  L=1     m=2

* VCL comparator: preamplifier
XL_A0   L_AT    BP      VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=1     m=2
XL_A1   L_AN    VIN     L_AT    VDD  sky130_fd_pr__pfet_01v8_lvt W={wpre}  L=1     m={mpre}
XL_A2   L_AP    VCL     L_AT    VDD  sky130_fd_pr__pfet_01v8_lvt W={wpre}  L=1     m={mpre}
XL_A3   L_AN    L_AN    VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.5  L=8     m=2
XL_A4   L_AP    L_AP    VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.5  L=8     m=2

* VCH comparator, a copy of the VCL one: tail and input pair
XH_M0   H_TAIL  STROBE  VSS     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15  m=2
XH_M1   H_P     H_AP    H_TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W={wlatch} L={llatch} m={mlatch}
XH_M2   H_N     H_AN    H_TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W={wlatch} L={llatch} m={mlatch}

* VCH comparator, a copy of the VCL one: cross-coupled latch
XH_M3   H_ON    H_OP    H_P     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=1     m=4
XH_M4   H_OP    H_ON    H_N     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=1     m=4
XH_M5   H_ON    H_OP    VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5   m=2
XH_M6   H_OP    H_ON    VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5   m=2

* VCH comparator, a copy of the VCL one: precharge while STROBE is low
XH_M7   H_ON    STROBE  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35  m=2
XH_M8   H_OP    STROBE  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35  m=2
XH_M9   H_P     STROBE  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35  m=2
XH_M10  H_N     STROBE  VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35  m=2

* VCH comparator, a copy of the VCL one: output latch and its pull-ups
XH_M11  QH      H_ON    VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5   m=4
XH_M12  H_QB    H_OP    VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5   m=4
XH_M13  QH      H_QB    VSS     VSS  sky130_fd_pr__nfet_01v8     W=1.5  L=2     m=2
XH_M14  H_QB    QH      VSS     VSS  sky130_fd_pr__nfet_01v8     W=1.5  L=2     m=2
XH_M15  QH      H_QB    VDD     VDD  sky130_fd_pr__pfet_01v8     W=1.5  L=1     m=2
XH_M16  H_QB    QH      VDD     VDD  sky130_fd_pr__pfet_01v8     W=1.5  L=1     m=2

* VCH comparator, a copy of the VCL one: preamplifier
XH_A0   H_AT    BP      VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=1     m=2
XH_A1   H_AN    VIN     H_AT    VDD  sky130_fd_pr__pfet_01v8_lvt W={wpre}  L=1     m={mpre}
XH_A2   H_AP    VCH     H_AT    VDD  sky130_fd_pr__pfet_01v8_lvt W={wpre}  L=1     m={mpre}
XH_A3   H_AN    H_AN    VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.5  L=8     m=2
XH_A4   H_AP    H_AP    VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.5  L=8     m=2

* preamplifier bias from IBIAS
XB0     IBIAS   IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8     W=4    L=1     m=2
XB1     BP      IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8     W=4    L=1     m=2
XB2     BP      BP      VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=1     m=2

* end dummies of the layout's latch rows, each shorted on the strip it shares
XD_L_hold_n     VSS     VSS     VSS     VSS  sky130_fd_pr__nfet_01v8     W=1.5  L=2     m=2
XD_H_hold_n     VSS     VSS     VSS     VSS  sky130_fd_pr__nfet_01v8     W=1.5  L=2     m=2
XD_L_hold_p     VDD     VDD     VDD     VDD  sky130_fd_pr__pfet_01v8     W=1.5  L=1     m=2
XD_H_hold_p     VDD     VDD     VDD     VDD  sky130_fd_pr__pfet_01v8     W=1.5  L=1     m=2
XD_L_pullup     VDD     VDD     VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5   m=2
XD_H_pullup     VDD     VDD     VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.5   m=2
XD_L_precharge  VDD     VDD     VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35  m=2
XD_H_precharge  VDD     VDD     VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=2    L=0.35  m=2
XD_L_latch_on   L_P     L_P     L_P     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=1     m=2
XD_H_latch_on   H_P     H_P     H_P     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=1     m=2
XD_L_latch_op   L_N     L_N     L_N     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=1     m=2
XD_H_latch_op   H_N     H_N     H_N     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=1     m=2
XD_L_tail       VSS     VSS     VSS     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15  m=2
XD_H_tail       VSS     VSS     VSS     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15  m=2
.ends
.endl preamplified_core

* ----------------------------------------------------------------------------
* Cells of the study
* ----------------------------------------------------------------------------

.lib first_build
.lib kickback_study_cells.spice first_build_core
.subckt comparator_pair VIN VCL VCH STROBE QL QH IBIAS VDD VSS
XC      VIN     VCL     VCH     STROBE  QL  QH  VDD  VSS  comparator_first
VTIE    IBIAS   VDD     dc 0
.ends
.endl first_build

* candidate 1: preamplifier ahead of the full-size latch input pair
.lib candidate1
.lib kickback_study_cells.spice preamplified_core
.subckt comparator_pair VIN VCL VCH STROBE QL QH IBIAS VDD VSS
XC      VIN     VCL     VCH     STROBE  QL  QH  IBIAS  VDD  VSS  comparator_preamplified
+ wlatch=2 llatch=0.8 mlatch=4
.ends
.endl candidate1

* candidate 3: one neutralising device per comparator, channel on STROBE
.lib candidate3
.lib kickback_study_cells.spice first_build_core
.subckt comparator_pair VIN VCL VCH STROBE QL QH IBIAS VDD VSS
XC      VIN     VCL     VCH     STROBE  QL  QH  VDD  VSS  comparator_first
XN_L    STROBE  VIN     STROBE  VSS  sky130_fd_pr__nfet_01v8_lvt W=2    L=0.8   m=2
XN_H    STROBE  VIN     STROBE  VSS  sky130_fd_pr__nfet_01v8_lvt W=2    L=0.8   m=2
VTIE    IBIAS   VDD     dc 0
.ends
.endl candidate3

* candidate 3 with twice the neutralising gate
.lib candidate3_m4
.lib kickback_study_cells.spice first_build_core
.subckt comparator_pair VIN VCL VCH STROBE QL QH IBIAS VDD VSS
XC      VIN     VCL     VCH     STROBE  QL  QH  VDD  VSS  comparator_first
XN_L    STROBE  VIN     STROBE  VSS  sky130_fd_pr__nfet_01v8_lvt W=2    L=0.8   m=4
XN_H    STROBE  VIN     STROBE  VSS  sky130_fd_pr__nfet_01v8_lvt W=2    L=0.8   m=4
VTIE    IBIAS   VDD     dc 0
.ends
.endl candidate3_m4

* ----------------------------------------------------------------------------
* Input pairs as one finger of equal area, for the mismatch runs
* ----------------------------------------------------------------------------

* The kit draws one mismatch value for all m fingers of an instance, at the
* spread of a single finger. One finger of the pair's whole area gives the
* spread that the drawn fingers would have together.

.lib first_build_one_finger
.lib kickback_study_cells.spice first_build_core
.subckt comparator_pair VIN VCL VCH STROBE QL QH IBIAS VDD VSS
XC      VIN     VCL     VCH     STROBE  QL  QH  VDD  VSS  comparator_first wpair=8 mpair=1
VTIE    IBIAS   VDD     dc 0
.ends
.endl first_build_one_finger

.lib candidate2_one_finger
.lib kickback_study_cells.spice preamplified_core
.subckt comparator_pair VIN VCL VCH STROBE QL QH IBIAS VDD VSS
XC      VIN     VCL     VCH     STROBE  QL  QH  IBIAS  VDD  VSS  comparator_preamplified
+ wpre=16 mpre=1
.ends
.endl candidate2_one_finger
