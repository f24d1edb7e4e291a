* ----------------------------------------------------------------------------
* mimcap_array.spice
* Split MiM-capacitor array in cap_mim_m3_1
* ----------------------------------------------------------------------------
*
* Units of 3.85 um x 3.85 um, 32 fF each at the nominal corner, as the
* group targets in coomcap/mimcap.py ask. The top plate (first terminal)
* carries the gate-side nets T1 and X, and the bottom plate the S/D-side
* nets A, B and F.

.subckt mimcap_array T1 X A B F VSS

* sampling capacitor, first half
XC1a_1 T1 A sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85
XC1a_2 T1 A sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85
XC1a_3 T1 A sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85
XC1a_4 T1 A sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85

* sampling capacitor, second half
XC1b_1 T1 B sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85
XC1b_2 T1 B sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85
XC1b_3 T1 B sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85
XC1b_4 T1 B sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85

* feedback capacitor
XC2_1 X F sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85
XC2_2 X F sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85
XC2_3 X F sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85
XC2_4 X F sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85
XC2_5 X F sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85
XC2_6 X F sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85
XC2_7 X F sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85
XC2_8 X F sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85

* dummy units, both plates on VSS
XDUMMY VSS VSS sky130_fd_pr__cap_mim_m3_1 W=3.85 L=3.85 m=20

.ends
