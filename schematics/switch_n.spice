* ----------------------------------------------------------------------------
* switch_n.spice
* NMOS switch with its two-inverter driver
* ----------------------------------------------------------------------------
*
* CTL high closes the switch. XN1 and XP1 drive CB, and XN2 and XP2 drive
* CD, the gate of the nfet_01v8_lvt switch.

.subckt switch_n A B CTL VDD VSS

XN1  CB CTL VSS VSS sky130_fd_pr__nfet_01v8     W=0.5 L=0.15 m=1
XP1  CB CTL VDD VDD sky130_fd_pr__pfet_01v8     W=1   L=0.15 m=1
XN2  CD CB  VSS VSS sky130_fd_pr__nfet_01v8     W=0.5 L=0.15 m=1
XP2  CD CB  VDD VDD sky130_fd_pr__pfet_01v8     W=1   L=0.15 m=1
XSWN A  CD  B   VSS sky130_fd_pr__nfet_01v8_lvt W=2   L=0.15 m=2

.ends
