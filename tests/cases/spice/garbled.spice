* garbled.spice: an element the reader does not know
.subckt pair D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.5 m=4
this line is not spice
.ends
