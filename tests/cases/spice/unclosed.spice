* unclosed.spice: a subcircuit with no .ends
.subckt pair D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.5 m=4
