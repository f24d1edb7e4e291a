* ----------------------------------------------------------------------------
* mirror_n.spice
* NMOS current mirror 1:4 in nfet_01v8_lvt
* ----------------------------------------------------------------------------
*
* One reference unit and four output units of two fingers each, placed
* OOROO along one diffusion. The end dummies are tied to VSS.

.subckt mirror_n IN OUT VSS

XREF   IN  IN  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 m=2
XOUT   OUT IN  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 m=8
XDUMMY VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=1 m=2

.ends
