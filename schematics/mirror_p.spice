* ----------------------------------------------------------------------------
* mirror_p.spice
* PMOS current mirror 1:2 in pfet_01v8_lvt
* ----------------------------------------------------------------------------
*
* One reference unit and two output units of two fingers each, placed ORO
* along one diffusion in an N-well. L stays at 0.35 um or more. The end
* dummies are tied to VDD.

.subckt mirror_p IN OUT VDD

XREF   IN  IN  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=2
XOUT   OUT IN  VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=4
XDUMMY VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt W=2 L=1 m=2

.ends
