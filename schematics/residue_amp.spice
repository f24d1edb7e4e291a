* ----------------------------------------------------------------------------
* residue_amp.spice
* Folded-cascode residue amplifier of the column
* ----------------------------------------------------------------------------
*
* Single-ended folded cascode with an NMOS input pair, whose common mode
* sits at VX = 1.30 V. INN is the summing node X and INP takes VX, so OUT
* falls as X rises. IBIAS sinks the bias current that every branch is
* mirrored from, 2 uA, which gives an 8 uA tail, 6 uA in each folding
* source and 2 uA in each output branch.
*
* With all three capacitors in feedback in the H phase, OUT carries little
* load, and the fold and mirror poles leave under 30 degrees of phase
* margin. XCC, a MiM capacitor of about 0.2 pF beside the amplifier, sets
* the output pole for the H phase. Drawn at 12 um x 12 um (about 0.3 pF)
* it made the extracted cell settle in 195.8 ns at ss_hot with the bench's
* 86 fF load, over the 180 ns that the A phase allows.

.subckt residue_amp INP INN OUT IBIAS VDD VSS

* input pair and tail
XM1   FOLD1 INP   TAIL  VSS sky130_fd_pr__nfet_01v8_lvt W=4    L=1.5  m=2
XM2   FOLD2 INN   TAIL  VSS sky130_fd_pr__nfet_01v8_lvt W=4    L=1.5  m=2
XM0   TAIL  IBIAS VSS   VSS sky130_fd_pr__nfet_01v8     W=2    L=1    m=4

* folding current sources and cascodes
XM3   FOLD1 BP1   VDD   VDD sky130_fd_pr__pfet_01v8_lvt W=8    L=3    m=6
XM4   FOLD2 BP1   VDD   VDD sky130_fd_pr__pfet_01v8_lvt W=8    L=3    m=6
XM5   NMIR  BP2   FOLD1 VDD sky130_fd_pr__pfet_01v8_lvt W=5    L=1.5  m=4
XM6   OUT   BP2   FOLD2 VDD sky130_fd_pr__pfet_01v8_lvt W=5    L=1.5  m=4

* NMOS cascode sinks, a low-voltage cascode mirror
XM7   NMIR  BN2   N1    VSS sky130_fd_pr__nfet_01v8_lvt W=5    L=1    m=2
XM8   OUT   BN2   N2    VSS sky130_fd_pr__nfet_01v8_lvt W=5    L=1    m=2
XM9   N1    NMIR  VSS   VSS sky130_fd_pr__nfet_01v8     W=5    L=1    m=2
XM10  N2    NMIR  VSS   VSS sky130_fd_pr__nfet_01v8     W=5    L=1    m=2

* bias from IBIAS
XB1   IBIAS IBIAS VSS   VSS sky130_fd_pr__nfet_01v8     W=2    L=1    m=1
XB2   BP1   IBIAS VSS   VSS sky130_fd_pr__nfet_01v8     W=2    L=1    m=1
XB3   BP1   BP1   VDD   VDD sky130_fd_pr__pfet_01v8_lvt W=8    L=3    m=2
XB5   BP2   IBIAS VSS   VSS sky130_fd_pr__nfet_01v8     W=2    L=1    m=1
XB4   BP2   BP2   VDD   VDD sky130_fd_pr__pfet_01v8_lvt W=1.3  L=2    m=1
XB7   BN2   BP1   VDD   VDD sky130_fd_pr__pfet_01v8_lvt W=8    L=3    m=2
XB6   BN2   BN2   VSS   VSS sky130_fd_pr__nfet_01v8_lvt W=0.7  L=1    m=1

* output load for the H phase
XCC   OUT   VSS             sky130_fd_pr__cap_mim_m3_1  W=10   L=10   m=1

* end dummies of the layout's rows, each shorted on the strip it shares
XD_M7       N1    N1    N1    VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1   m=2
XD_M8       N2    N2    N2    VSS sky130_fd_pr__nfet_01v8_lvt W=5 L=1   m=2
XD_M910     VSS   VSS   VSS   VSS sky130_fd_pr__nfet_01v8     W=5 L=1   m=2
XD_M5       FOLD1 FOLD1 FOLD1 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1.5 m=2
XD_M6       FOLD2 FOLD2 FOLD2 VDD sky130_fd_pr__pfet_01v8_lvt W=5 L=1.5 m=2
XD_M34a     VDD   VDD   VDD   VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=3   m=2
XD_M34b     VDD   VDD   VDD   VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=3   m=2
XD_M0_IBIAS IBIAS IBIAS IBIAS VSS sky130_fd_pr__nfet_01v8     W=2 L=1   m=1
XD_M0_BP1   BP1   BP1   BP1   VSS sky130_fd_pr__nfet_01v8     W=2 L=1   m=1
XD_B5       VSS   VSS   VSS   VSS sky130_fd_pr__nfet_01v8     W=1 L=1   m=2
XD_M12      TAIL  TAIL  TAIL  VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1.5 m=2

.ends
