* garbled stacked array: a capacitor line without its prefix
.subckt moscap_stack_nvt T1 X A B F VSS
XC1a_1 A T1 A VSS sky130_fd_pr__nfet_03v3_nvt W=3.0 L=0.9 m=2
M1a_1 T1 A sky130_fd_pr__cap_mim_m3_1 W=2.47 L=2.47
.ends
