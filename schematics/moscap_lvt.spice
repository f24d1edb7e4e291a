* ----------------------------------------------------------------------------
* moscap_lvt.spice
* Split MOS-capacitor array in nfet_01v8_lvt
* ----------------------------------------------------------------------------
*
* Units of 4 x 2.6 um x 0.45 um, about 31 fF each with the gate at
* 1.30 V and the S/D at 0.6 V. The thin oxide gives about twice the
* capacitance per gate area of the native array, but the device leaves
* inversion near the top of the signal range.
*
* C1a and C1b take the sampling charge on T1, C2 the feedback charge on X.
* Source and drain of every unit are tied, and the body is the substrate.
* The dummies are one finger of unit size in each row at both sides.

.subckt moscap_lvt T1 X A B F VSS

* sampling capacitor, first half
XC1a_1 A T1 A VSS sky130_fd_pr__nfet_01v8_lvt W=2.6 L=0.45 m=4
XC1a_2 A T1 A VSS sky130_fd_pr__nfet_01v8_lvt W=2.6 L=0.45 m=4
XC1a_3 A T1 A VSS sky130_fd_pr__nfet_01v8_lvt W=2.6 L=0.45 m=4
XC1a_4 A T1 A VSS sky130_fd_pr__nfet_01v8_lvt W=2.6 L=0.45 m=4

* sampling capacitor, second half
XC1b_1 B T1 B VSS sky130_fd_pr__nfet_01v8_lvt W=2.6 L=0.45 m=4
XC1b_2 B T1 B VSS sky130_fd_pr__nfet_01v8_lvt W=2.6 L=0.45 m=4
XC1b_3 B T1 B VSS sky130_fd_pr__nfet_01v8_lvt W=2.6 L=0.45 m=4
XC1b_4 B T1 B VSS sky130_fd_pr__nfet_01v8_lvt W=2.6 L=0.45 m=4

* feedback capacitor
XC2_1  F X F VSS sky130_fd_pr__nfet_01v8_lvt W=2.6 L=0.45 m=4
XC2_2  F X F VSS sky130_fd_pr__nfet_01v8_lvt W=2.6 L=0.45 m=4
XC2_3  F X F VSS sky130_fd_pr__nfet_01v8_lvt W=2.6 L=0.45 m=4
XC2_4  F X F VSS sky130_fd_pr__nfet_01v8_lvt W=2.6 L=0.45 m=4
XC2_5  F X F VSS sky130_fd_pr__nfet_01v8_lvt W=2.6 L=0.45 m=4
XC2_6  F X F VSS sky130_fd_pr__nfet_01v8_lvt W=2.6 L=0.45 m=4
XC2_7  F X F VSS sky130_fd_pr__nfet_01v8_lvt W=2.6 L=0.45 m=4
XC2_8  F X F VSS sky130_fd_pr__nfet_01v8_lvt W=2.6 L=0.45 m=4

* dummy fingers, every terminal on VSS
XDUMMY VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2.6 L=0.45 m=8

.ends
