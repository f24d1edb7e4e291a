* bad_number.spice: a width that is not a number
.subckt pair D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=wide L=0.5 m=4
.ends
