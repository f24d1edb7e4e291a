* ----------------------------------------------------------------------------
* switch_tg.spice
* Transmission gate with its two-inverter driver
* ----------------------------------------------------------------------------
*
* CTL high closes the gate. XN1 and XP1 drive CB, which turns on the PMOS
* switch, and XN2 and XP2 drive CD, which turns on the NMOS switch. The
* switches are low-threshold devices, the drivers standard ones. The PMOS
* switch keeps L at 0.35 um or more.

.subckt switch_tg A B CTL VDD VSS

XN1  CB CTL VSS VSS sky130_fd_pr__nfet_01v8     W=0.5 L=0.15 m=1
XP1  CB CTL VDD VDD sky130_fd_pr__pfet_01v8     W=1   L=0.15 m=1
XN2  CD CB  VSS VSS sky130_fd_pr__nfet_01v8     W=0.5 L=0.15 m=1
XP2  CD CB  VDD VDD sky130_fd_pr__pfet_01v8     W=1   L=0.15 m=1
XSWN A  CD  B   VSS sky130_fd_pr__nfet_01v8_lvt W=2   L=0.15 m=2
XSWP A  CB  B   VDD sky130_fd_pr__pfet_01v8_lvt W=2   L=0.35 m=2

.ends
