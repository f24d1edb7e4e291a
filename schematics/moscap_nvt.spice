* ----------------------------------------------------------------------------
* moscap_nvt.spice
* Split MOS-capacitor array in nfet_03v3_nvt
* ----------------------------------------------------------------------------
*
* Units of 2 x 4.5 um x 0.9 um, about 25 fF each with the gate
* 1.0 V above the S/D. L stays inside the model's range of 0.5 um
* to 0.908 um.
*
* C1a and C1b take the sampling charge on T1, C2 the feedback charge on X.
* Source and drain of every unit are tied, and the body is the substrate.

.subckt moscap_nvt T1 X A B F VSS

* sampling capacitor, first half
XC1a_1 A T1 A VSS sky130_fd_pr__nfet_03v3_nvt W=4.5 L=0.9 m=2
XC1a_2 A T1 A VSS sky130_fd_pr__nfet_03v3_nvt W=4.5 L=0.9 m=2
XC1a_3 A T1 A VSS sky130_fd_pr__nfet_03v3_nvt W=4.5 L=0.9 m=2
XC1a_4 A T1 A VSS sky130_fd_pr__nfet_03v3_nvt W=4.5 L=0.9 m=2
XC1a_5 A T1 A VSS sky130_fd_pr__nfet_03v3_nvt W=4.5 L=0.9 m=2

* sampling capacitor, second half
XC1b_1 B T1 B VSS sky130_fd_pr__nfet_03v3_nvt W=4.5 L=0.9 m=2
XC1b_2 B T1 B VSS sky130_fd_pr__nfet_03v3_nvt W=4.5 L=0.9 m=2
XC1b_3 B T1 B VSS sky130_fd_pr__nfet_03v3_nvt W=4.5 L=0.9 m=2
XC1b_4 B T1 B VSS sky130_fd_pr__nfet_03v3_nvt W=4.5 L=0.9 m=2
XC1b_5 B T1 B VSS sky130_fd_pr__nfet_03v3_nvt W=4.5 L=0.9 m=2

* feedback capacitor
XC2_1  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=4.5 L=0.9 m=2
XC2_2  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=4.5 L=0.9 m=2
XC2_3  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=4.5 L=0.9 m=2
XC2_4  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=4.5 L=0.9 m=2
XC2_5  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=4.5 L=0.9 m=2
XC2_6  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=4.5 L=0.9 m=2
XC2_7  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=4.5 L=0.9 m=2
XC2_8  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=4.5 L=0.9 m=2
XC2_9  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=4.5 L=0.9 m=2
XC2_10 F X F VSS sky130_fd_pr__nfet_03v3_nvt W=4.5 L=0.9 m=2

* dummy units, every terminal on VSS
XDUMMY VSS VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt W=4.5 L=0.9 m=50

.ends
