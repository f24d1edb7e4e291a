* ----------------------------------------------------------------------------
* moscap_stack_nvt.spice
* Split nfet_03v3_nvt array with stacked MiM units
* ----------------------------------------------------------------------------
*
* MOS units of 2 x 3.0 um x 0.9 um, about 16.7 fF each with the gate at
* 1.30 V and the S/D at 0.6 V, each under a cap_mim_m3_1 unit of
* 2.47 um x 2.47 um, 13.7 fF at the nominal corner. The MiM unit over a MOS
* unit belongs to the same group and is in parallel with it. Its top plate
* (first terminal) is on the gate net and its bottom plate on the S/D net,
* so the bottom plate's capacitance to the substrate loads A, B and F
* rather than T1 and X.
*
* C1a and C1b take the sampling charge on T1, C2 the feedback charge on X.
* Source and drain of every MOS unit are tied, and the body is the
* substrate. The dummies are one finger of unit size in each row at both
* sides.

.subckt moscap_stack_nvt T1 X A B F VSS

* sampling capacitor, first half
XC1a_1 A T1 A VSS sky130_fd_pr__nfet_03v3_nvt W=3.0 L=0.9 m=2
XC1a_2 A T1 A VSS sky130_fd_pr__nfet_03v3_nvt W=3.0 L=0.9 m=2
XC1a_3 A T1 A VSS sky130_fd_pr__nfet_03v3_nvt W=3.0 L=0.9 m=2
XC1a_4 A T1 A VSS sky130_fd_pr__nfet_03v3_nvt W=3.0 L=0.9 m=2
XM1a_1 T1 A sky130_fd_pr__cap_mim_m3_1 W=2.47 L=2.47
XM1a_2 T1 A sky130_fd_pr__cap_mim_m3_1 W=2.47 L=2.47
XM1a_3 T1 A sky130_fd_pr__cap_mim_m3_1 W=2.47 L=2.47
XM1a_4 T1 A sky130_fd_pr__cap_mim_m3_1 W=2.47 L=2.47

* sampling capacitor, second half
XC1b_1 B T1 B VSS sky130_fd_pr__nfet_03v3_nvt W=3.0 L=0.9 m=2
XC1b_2 B T1 B VSS sky130_fd_pr__nfet_03v3_nvt W=3.0 L=0.9 m=2
XC1b_3 B T1 B VSS sky130_fd_pr__nfet_03v3_nvt W=3.0 L=0.9 m=2
XC1b_4 B T1 B VSS sky130_fd_pr__nfet_03v3_nvt W=3.0 L=0.9 m=2
XM1b_1 T1 B sky130_fd_pr__cap_mim_m3_1 W=2.47 L=2.47
XM1b_2 T1 B sky130_fd_pr__cap_mim_m3_1 W=2.47 L=2.47
XM1b_3 T1 B sky130_fd_pr__cap_mim_m3_1 W=2.47 L=2.47
XM1b_4 T1 B sky130_fd_pr__cap_mim_m3_1 W=2.47 L=2.47

* feedback capacitor
XC2_1  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=3.0 L=0.9 m=2
XC2_2  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=3.0 L=0.9 m=2
XC2_3  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=3.0 L=0.9 m=2
XC2_4  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=3.0 L=0.9 m=2
XC2_5  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=3.0 L=0.9 m=2
XC2_6  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=3.0 L=0.9 m=2
XC2_7  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=3.0 L=0.9 m=2
XC2_8  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=3.0 L=0.9 m=2
XM2_1  X F sky130_fd_pr__cap_mim_m3_1 W=2.47 L=2.47
XM2_2  X F sky130_fd_pr__cap_mim_m3_1 W=2.47 L=2.47
XM2_3  X F sky130_fd_pr__cap_mim_m3_1 W=2.47 L=2.47
XM2_4  X F sky130_fd_pr__cap_mim_m3_1 W=2.47 L=2.47
XM2_5  X F sky130_fd_pr__cap_mim_m3_1 W=2.47 L=2.47
XM2_6  X F sky130_fd_pr__cap_mim_m3_1 W=2.47 L=2.47
XM2_7  X F sky130_fd_pr__cap_mim_m3_1 W=2.47 L=2.47
XM2_8  X F sky130_fd_pr__cap_mim_m3_1 W=2.47 L=2.47

* dummy fingers, every terminal on VSS
XDUMMY VSS VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt W=3.0 L=0.9 m=8

.ends
