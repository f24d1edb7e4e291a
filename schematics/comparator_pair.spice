* ----------------------------------------------------------------------------
* comparator_pair.spice
* Two latched comparators on the residue amplifier output
* ----------------------------------------------------------------------------
*
* Each comparator is a StrongARM latch behind a static preamplifier. VIN
* sees only the preamplifiers' gates, which conduct all the time, so the
* strobe forms no channel under them, and the latch draws its input pair's
* channel charge from the preamplifier outputs. The latch input pair is
* W = 1.4 um, L = 1 um, m = 2, small enough for those outputs to absorb its
* charge. It shares one layout row, whose three S/D tracks need W = 1.4 um,
* and on the schematic it kicks VOUT by 1.98 mV at most (ss_hot, the
* kickback study's deck at 2d7bcb6).
*
* Each preamplifier is a pfet_01v8_lvt pair on a 1 uA tail with nfet_01v8
* diode loads (W = 0.5 um, L = 8 um), for a gain of 1.72 to 1.97 over the
* corners (kickback_study_bias.sp at 2c2e47b). A PMOS input keeps the tail
* out of triode at VCL = 0.525 V.
* L_AN and H_AN fall as VIN rises and drive the latch's reference side, so
* Q is high while the input is above the reference.
*
* IBIAS sinks 1 uA. One mirror branch turns it into BP for both tails, so
* the cell draws 4 uA of static current, IBIAS included.
*
* The latch outputs ON and OP both rest at VDD, and one falls on a
* decision. Each drives a PMOS pull-up (M11, M12) on one side of a
* cross-coupled inverter pair, which holds the result until the next
* decision. The pull-ups are ratioed against the long inverter NMOS,
* because a NAND latch needs series devices that the layout's finger rows
* cannot draw.

.subckt comparator_pair VIN VCL VCH STROBE QL QH IBIAS VDD VSS

* VCL comparator: tail and input pair
XL_M0   L_TAIL  STROBE  VSS     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15  m=2
XL_M1   L_P     L_AP    L_TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W=1.4  L=1     m=2
XL_M2   L_N     L_AN    L_TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W=1.4  L=1     m=2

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
XL_A1   L_AN    VIN     L_AT    VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=1     m=4
XL_A2   L_AP    VCL     L_AT    VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=1     m=4
XL_A3   L_AN    L_AN    VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.5  L=8     m=2
XL_A4   L_AP    L_AP    VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.5  L=8     m=2

* VCH comparator, a copy of the VCL one: tail and input pair
XH_M0   H_TAIL  STROBE  VSS     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15  m=2
XH_M1   H_P     H_AP    H_TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W=1.4  L=1     m=2
XH_M2   H_N     H_AN    H_TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W=1.4  L=1     m=2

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
XH_A1   H_AN    VIN     H_AT    VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=1     m=4
XH_A2   H_AP    VCH     H_AT    VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=1     m=4
XH_A3   H_AN    H_AN    VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.5  L=8     m=2
XH_A4   H_AP    H_AP    VSS     VSS  sky130_fd_pr__nfet_01v8     W=0.5  L=8     m=2

* preamplifier bias from IBIAS
XB0     IBIAS   IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8     W=4    L=1     m=2
XB1     BP      IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8     W=4    L=1     m=2
XB2     BP      BP      VDD     VDD  sky130_fd_pr__pfet_01v8_lvt W=4    L=1     m=2

* end dummies of the layout's rows, each shorted on the strip it shares
XD_L_hold_n       VSS     VSS     VSS     VSS  sky130_fd_pr__nfet_01v8      W=1.5  L=2     m=2
XD_H_hold_n       VSS     VSS     VSS     VSS  sky130_fd_pr__nfet_01v8      W=1.5  L=2     m=2
XD_L_hold_p       VDD     VDD     VDD     VDD  sky130_fd_pr__pfet_01v8      W=1.5  L=1     m=2
XD_H_hold_p       VDD     VDD     VDD     VDD  sky130_fd_pr__pfet_01v8      W=1.5  L=1     m=2
XD_L_pullup       VDD     VDD     VDD     VDD  sky130_fd_pr__pfet_01v8_lvt  W=2    L=0.5   m=2
XD_H_pullup       VDD     VDD     VDD     VDD  sky130_fd_pr__pfet_01v8_lvt  W=2    L=0.5   m=2
XD_L_precharge    VDD     VDD     VDD     VDD  sky130_fd_pr__pfet_01v8_lvt  W=2    L=0.35  m=2
XD_H_precharge    VDD     VDD     VDD     VDD  sky130_fd_pr__pfet_01v8_lvt  W=2    L=0.35  m=2
XD_L_latch_on     L_P     L_P     L_P     VSS  sky130_fd_pr__nfet_01v8_lvt  W=1    L=1     m=2
XD_H_latch_on     H_P     H_P     H_P     VSS  sky130_fd_pr__nfet_01v8_lvt  W=1    L=1     m=2
XD_L_latch_op     L_N     L_N     L_N     VSS  sky130_fd_pr__nfet_01v8_lvt  W=1    L=1     m=2
XD_H_latch_op     H_N     H_N     H_N     VSS  sky130_fd_pr__nfet_01v8_lvt  W=1    L=1     m=2
XD_L_tail         VSS     VSS     VSS     VSS  sky130_fd_pr__nfet_01v8_lvt  W=1    L=0.15  m=2
XD_H_tail         VSS     VSS     VSS     VSS  sky130_fd_pr__nfet_01v8_lvt  W=1    L=0.15  m=2
XD_L_input        L_TAIL  L_TAIL  L_TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.4  L=1     m=2
XD_H_input        H_TAIL  H_TAIL  H_TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt  W=1.4  L=1     m=2
XD_L_pair         L_AT    L_AT    L_AT    VDD  sky130_fd_pr__pfet_01v8_lvt  W=4    L=1     m=2
XD_H_pair         H_AT    H_AT    H_AT    VDD  sky130_fd_pr__pfet_01v8_lvt  W=4    L=1     m=2
XD_bias_n         VSS     VSS     VSS     VSS  sky130_fd_pr__nfet_01v8      W=4    L=1     m=2
XD_L_preamp_tail  VDD     VDD     VDD     VDD  sky130_fd_pr__pfet_01v8_lvt  W=4    L=1     m=2
XD_bias_p         VDD     VDD     VDD     VDD  sky130_fd_pr__pfet_01v8_lvt  W=4    L=1     m=2
XD_H_preamp_tail  VDD     VDD     VDD     VDD  sky130_fd_pr__pfet_01v8_lvt  W=4    L=1     m=2

.ends
