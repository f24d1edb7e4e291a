* ----------------------------------------------------------------------------
* garbled.spice
* MiM array schematic with a line that reads as no card
* ----------------------------------------------------------------------------

.subckt mimcap_array T1 X A B F VSS
XC1a_1 T1 A sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85
C1a_2 T1 A 32f W=3.85
.ends
