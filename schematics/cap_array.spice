* ----------------------------------------------------------------------------
* cap_array.spice
* Capacitor array of the cyclic ADC column
* ----------------------------------------------------------------------------
*
* C1a, C1b and C2 of the column's stage, at the sizes that the column
* uses: C1 = C2 of about 256 fF in units of 4 x 2.75 um x 0.9 um of
* nfet_03v3_nvt, drawn by the same generator as moscap_nvt. The gates of
* C1a and C1b are on T1 and those of C2 on X, both held near VX = 1.30 V,
* and the S/D side carries the signal. The body is the substrate.

.subckt cap_array T1 X A B F VSS

* sampling capacitor, first half
XC1a_1 A T1 A VSS sky130_fd_pr__nfet_03v3_nvt W=2.75 L=0.9 m=4
XC1a_2 A T1 A VSS sky130_fd_pr__nfet_03v3_nvt W=2.75 L=0.9 m=4
XC1a_3 A T1 A VSS sky130_fd_pr__nfet_03v3_nvt W=2.75 L=0.9 m=4
XC1a_4 A T1 A VSS sky130_fd_pr__nfet_03v3_nvt W=2.75 L=0.9 m=4

* sampling capacitor, second half
XC1b_1 B T1 B VSS sky130_fd_pr__nfet_03v3_nvt W=2.75 L=0.9 m=4
XC1b_2 B T1 B VSS sky130_fd_pr__nfet_03v3_nvt W=2.75 L=0.9 m=4
XC1b_3 B T1 B VSS sky130_fd_pr__nfet_03v3_nvt W=2.75 L=0.9 m=4
XC1b_4 B T1 B VSS sky130_fd_pr__nfet_03v3_nvt W=2.75 L=0.9 m=4

* feedback capacitor
XC2_1  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=2.75 L=0.9 m=4
XC2_2  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=2.75 L=0.9 m=4
XC2_3  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=2.75 L=0.9 m=4
XC2_4  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=2.75 L=0.9 m=4
XC2_5  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=2.75 L=0.9 m=4
XC2_6  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=2.75 L=0.9 m=4
XC2_7  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=2.75 L=0.9 m=4
XC2_8  F X F VSS sky130_fd_pr__nfet_03v3_nvt W=2.75 L=0.9 m=4

* dummy fingers, every terminal on VSS
XDUMMY VSS VSS VSS VSS sky130_fd_pr__nfet_03v3_nvt W=2.75 L=0.9 m=8

.ends
