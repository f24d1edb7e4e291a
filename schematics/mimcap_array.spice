* ----------------------------------------------------------------------------
* mimcap_array.spice
* Split MiM-capacitor array in cap_mim_m3_1
* ----------------------------------------------------------------------------
*
* Units of 3.74 um x 3.74 um, 30.26 fF each at the nominal corner, as the
* group targets in coomcap/mimcap.py ask. The top plate (first terminal)
* carries the gate-side nets T1 and X, and the bottom plate the S/D-side
* nets A, B and F. The dummies are 1 um wide, the least capm width, and as
* long as a unit.

.subckt mimcap_array T1 X A B F VSS

* sampling capacitor, first half
XC1a_1 T1 A sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74
XC1a_2 T1 A sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74
XC1a_3 T1 A sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74
XC1a_4 T1 A sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74

* sampling capacitor, second half
XC1b_1 T1 B sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74
XC1b_2 T1 B sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74
XC1b_3 T1 B sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74
XC1b_4 T1 B sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74

* feedback capacitor
XC2_1 X F sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74
XC2_2 X F sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74
XC2_3 X F sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74
XC2_4 X F sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74
XC2_5 X F sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74
XC2_6 X F sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74
XC2_7 X F sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74
XC2_8 X F sky130_fd_pr__cap_mim_m3_1 W=3.74 L=3.74

* dummies, one in each row at both sides, both plates on VSS
XDUMMY VSS VSS sky130_fd_pr__cap_mim_m3_1 W=1 L=3.74 m=8

.ends
