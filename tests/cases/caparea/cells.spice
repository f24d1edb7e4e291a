* ----------------------------------------------------------------------------
* cells.spice
* Stand-in extracted arrays for the caparea tests
* ----------------------------------------------------------------------------

.subckt cap_array T1 X A B F VSS
X0 A T1 A VSS sky130_fd_pr__nfet_03v3_nvt ad=1.305 pd=9.58 as=1.305 ps=9.58 w=4.5 l=0.9
X1 B T1 B VSS sky130_fd_pr__nfet_03v3_nvt ad=1.305 pd=9.58 as=1.305 ps=9.58 w=4.5 l=0.9
X2 F X F VSS sky130_fd_pr__nfet_03v3_nvt ad=1.305 pd=9.58 as=1.305 ps=9.58 w=4.5 l=0.9
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt ad=1.305 pd=9.58 as=1.305 ps=9.58 w=4.5 l=0.9
Cw0 T1 X 4.3e-14
.ends cap_array

.subckt mimcap_array T1 X A B F VSS
X0 A T1 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
X1 B T1 sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
X2 F X sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
X3 F X sky130_fd_pr__cap_mim_m3_1 w=7.76 l=7.76
Cw0 T1 X 2.1e-14
.ends mimcap_array

.subckt moscap_stack_nvt T1 X A B F VSS
X0 A T1 A VSS sky130_fd_pr__nfet_03v3_nvt ad=0.65 pd=4.79 as=0.65 ps=4.79
+ w=2.25 l=0.9
X1 B T1 B VSS sky130_fd_pr__nfet_03v3_nvt ad=0.65 pd=4.79 as=0.65 ps=4.79
+ w=2.25 l=0.9
X2 F X F VSS sky130_fd_pr__nfet_03v3_nvt ad=0.65 pd=4.79 as=0.65 ps=4.79
+ w=2.25 l=0.9
X3 A T1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
X4 B T1 sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
X5 F X sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
X6 F X sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
.ends moscap_stack_nvt
