* continued.spice: one subcircuit whose instance runs over two lines
.subckt pair D G S B
XM1 D G S B sky130_fd_pr__nfet_01v8_lvt
+ W=1.5 L=0.5u m=4
.ends
