* ----------------------------------------------------------------------------
* comparator_pair.spice
* Two latched comparators on the residue amplifier output
* ----------------------------------------------------------------------------
*
* Each comparator is a StrongARM latch, chosen because it draws no static
* current and resolves to the rails within one strobe. Its nfet_01v8_lvt
* pair sits at the bottom and was sized from Pelgrom's law at 6.4 um2 a
* device (W = 2 um, L = 0.8 um, m = 4). The cross-coupled devices are
* lengthened too (L = 1 um NMOS, 0.5 um PMOS), because their mismatch adds
* to the pair's. A 16-sample mismatch run of the schematic at tt gave
* 5.9 mV rms over both comparators. The pair is kept no larger because
* of kickback: the strobe's first 6 ns draw about 10 fC a comparator from
* VIN, most of which returns when the strobe falls, and about 2 fC of
* which depends on the decision.
*
* The latch outputs ON and OP both rest at VDD, and one falls on a
* decision. Each drives a PMOS pull-up (M11, M12) on one side of a
* cross-coupled inverter pair, which holds the result until the next
* decision, so Q is high while the input is above the reference. The
* pull-ups are ratioed against the long inverter NMOS, because a NAND
* latch needs series devices that the layout's finger rows cannot draw. At
* ss_hot with a 20 ns strobe and 1 mV of overdrive, Q settled within 13 ns
* of the strobe's rising edge.

.subckt comparator_pair VIN VCL VCH STROBE QL QH VDD VSS

* VCL comparator: tail and input pair
XL_M0   L_TAIL  STROBE  VSS     VSS  sky130_fd_pr__nfet_01v8_lvt W=1    L=0.15  m=2
XL_M1   L_P     VIN     L_TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W=2    L=0.8   m=4
XL_M2   L_N     VCL     L_TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W=2    L=0.8   m=4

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
XH_M1   H_P     VIN     H_TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W=2    L=0.8   m=4
XH_M2   H_N     VCH     H_TAIL  VSS  sky130_fd_pr__nfet_01v8_lvt W=2    L=0.8   m=4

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
