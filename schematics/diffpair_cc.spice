* ----------------------------------------------------------------------------
* diffpair_cc.spice
* Common-centroid NMOS pair in nfet_01v8_lvt
* ----------------------------------------------------------------------------
*
* M1 and M2 each hold two units of two fingers, placed ABBA along one
* diffusion with a shared tail S. The end dummies have gate, drain and
* source on the tail, so they are off and shorted.

.subckt diffpair_cc D1 G1 D2 G2 S VSS

XM1    D1 G1 S VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=4
XM2    D2 G2 S VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=4
XDUMMY S  S  S VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.5 m=2

.ends
