* ----------------------------------------------------------------------------
* switch_p.spice
* PMOS switch with its inverter driver
* ----------------------------------------------------------------------------
*
* CTL high closes the switch. XN1 and XP1 drive CB, the gate of the
* pfet_01v8_lvt switch, low. The switch keeps L at 0.35 um or more.

.subckt switch_p A B CTL VDD VSS

XN1  CB CTL VSS VSS sky130_fd_pr__nfet_01v8     W=0.5 L=0.15 m=1
XP1  CB CTL VDD VDD sky130_fd_pr__pfet_01v8     W=1   L=0.15 m=1
XSWP A  CB  B   VDD sky130_fd_pr__pfet_01v8_lvt W=2   L=0.35 m=2

.ends
