* small array in the form that extraction writes
.subckt moscap_nvt T1 X A B F VSS
X0 A T1 A VSS sky130_fd_pr__nfet_03v3_nvt ad=1.305 pd=9.58 as=19.575 ps=143.7 w=4.5 l=0.9
X1 B T1 B VSS sky130_fd_pr__nfet_03v3_nvt ad=1.305 pd=9.58
+ as=0 ps=0 w=4.5 l=0.9
X2 F X F VSS sky130_fd_pr__nfet_03v3_nvt ad=0.6525 pd=4.79 as=0 ps=0 w=4.5 l=0.9
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt ad=0.6525 pd=4.79 as=0 ps=0 w=4.5 l=0.9
X4 A T1 B VSS sky130_fd_pr__nfet_03v3_nvt ad=0.6525 pd=4.79 as=0 ps=0 w=4.5 l=0.9
Cw0 A F 2.379e-14
Cw1 F VSS 1.51388e-14
.ends moscap_nvt
