* array without .ends
.subckt moscap_nvt T1 X A B F VSS
X0 A T1 A VSS sky130_fd_pr__nfet_03v3_nvt w=4.5 l=0.9
X1 B T1 B VSS sky130_fd_pr__nfet_03v3_nvt w=4.5 l=0.9
X2 F X F VSS sky130_fd_pr__nfet_03v3_nvt w=4.5 l=0.9
