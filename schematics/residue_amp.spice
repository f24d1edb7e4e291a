* ----------------------------------------------------------------------------
* residue_amp.spice
* Folded-cascode residue amplifier of the column
* ----------------------------------------------------------------------------
*
* Single-ended folded cascode with an NMOS input pair, whose common mode
* sits at VX = 1.30 V. INN is the summing node X and INP takes VX, so OUT
* falls as X rises. IBIAS sinks the bias current that every branch is
* mirrored from.

.subckt residue_amp INP INN OUT IBIAS VDD VSS

* input pair and tail
XM1   FOLD1 INP  TAIL  VSS sky130_fd_pr__nfet_01v8_lvt W=4     L=1.5  m=2
XM2   FOLD2 INN  TAIL  VSS sky130_fd_pr__nfet_01v8_lvt W=4     L=1.5  m=2
XM0   TAIL  IBIAS VSS    VSS sky130_fd_pr__nfet_01v8     W=2     L=1    m=4

* folding current sources and cascodes
XM3   FOLD1 BP1  VDD   VDD sky130_fd_pr__pfet_01v8_lvt W=6     L=3    m=8
XM4   FOLD2 BP1  VDD   VDD sky130_fd_pr__pfet_01v8_lvt W=6     L=3    m=8
XM5   NMIR  BP2  FOLD1 VDD sky130_fd_pr__pfet_01v8_lvt W=5     L=1    m=4
XM6   OUT   BP2  FOLD2 VDD sky130_fd_pr__pfet_01v8_lvt W=5     L=1    m=4

* NMOS cascode sinks, a low-voltage cascode mirror
XM7   NMIR  BN2  N1    VSS sky130_fd_pr__nfet_01v8_lvt W=5     L=1    m=2
XM8   OUT   BN2  N2    VSS sky130_fd_pr__nfet_01v8_lvt W=5     L=1    m=2
XM9   N1    NMIR VSS   VSS sky130_fd_pr__nfet_01v8     W=5     L=3    m=4
XM10  N2    NMIR VSS   VSS sky130_fd_pr__nfet_01v8     W=5     L=3    m=4

* bias from IBIAS
XB1   IBIAS IBIAS VSS  VSS sky130_fd_pr__nfet_01v8     W=2     L=1    m=1
XB2   BP1   IBIAS VSS    VSS sky130_fd_pr__nfet_01v8     W=2     L=1    m=1
XB3   BP1   BP1  VDD   VDD sky130_fd_pr__pfet_01v8_lvt W=6     L=3    m=2
XB5   BP2   IBIAS VSS    VSS sky130_fd_pr__nfet_01v8     W=2     L=1    m=1
XB4   BP2   BP2  VDD   VDD sky130_fd_pr__pfet_01v8_lvt W=1     L=2.5  m=1
XB7   BN2   BP1  VDD   VDD sky130_fd_pr__pfet_01v8_lvt W=6     L=3    m=2
XB6   BN2   BN2  VSS   VSS sky130_fd_pr__nfet_01v8_lvt W=0.5   L=1.2  m=1

.ends
