Cross-check of the cv bench: one group of the arrays without wiring
* ----------------------------------------------------------------------------
* cv_unit.sp
* Sixteen bare fingers of each capacitor flavour
* ----------------------------------------------------------------------------
*
* Run by hand with "ngspice -b benches/cv_unit.sp". Each device stands for
* the four units of C1a, without the array's wiring, at the cv bench's
* middle point (gates at 1.30 V, S/D at 0.60 V, tt, 27 C). The extracted
* wiring between A and the two gate nets must make up the rest of the
* bench's C1a.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

vg       g    0    dc 1.30
vsd      sd   0    dc 0.60

* bare groups, AC on the S/D and the charge read in the gate line
xn       an   gn   an   0   sky130_fd_pr__nfet_03v3_nvt W=2.75 L=0.9 m=16
van      an   sd   dc 0 ac 1
vmn      gn   g    dc 0

xl       al   gl   al   0   sky130_fd_pr__nfet_01v8_lvt W=2.6 L=0.45 m=16
val      al   sd   dc 0 ac 1
vml      gl   g    dc 0

.control
set num_threads=1
ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * 1e6)
let c1a_nvt = imag(i(vmn)) * scale
let c1a_lvt = imag(i(vml)) * scale
echo cross-check C1a without wiring: nvt $&c1a_nvt fF, lvt $&c1a_lvt fF
.endc

.end
