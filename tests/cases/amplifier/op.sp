Operating point of residue_amp at OUT = 0.60 V, tt
* ----------------------------------------------------------------------------
* op.sp
* Small-signal parameters for the hand gain of residue_amp
* ----------------------------------------------------------------------------
*
* The hand-gain test of the amplifier runs it with ngspice -b in a folder of
* its own. The 1 Hz gain is echoed as a gainpoint row, as the bench does.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../../schematics/residue_amp.spice
.temp 27

vdd      vdd   0     dc 1.5
vvx      vxr   0     dc 1.30
ib       vdd   ib    dc 2u
xamp     vxr   inn   out   ib    vdd   0     residue_amp
vlev     lev   out   dc 0.70
lsrv     lev   inn   1e12
cac      inn   ac    1
vac      ac    0     dc 0 ac 1

.control
set num_threads=1
op
echo opvalue gm2  $&@m.xamp.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
echo opvalue gds2 $&@m.xamp.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]
echo opvalue gds4 $&@m.xamp.xm4.msky130_fd_pr__pfet_01v8_lvt[gds]
echo opvalue gm6  $&@m.xamp.xm6.msky130_fd_pr__pfet_01v8_lvt[gm]
echo opvalue gds6 $&@m.xamp.xm6.msky130_fd_pr__pfet_01v8_lvt[gds]
echo opvalue gm8  $&@m.xamp.xm8.msky130_fd_pr__nfet_01v8_lvt[gm]
echo opvalue gds8 $&@m.xamp.xm8.msky130_fd_pr__nfet_01v8_lvt[gds]
echo opvalue gds10 $&@m.xamp.xm10.msky130_fd_pr__nfet_01v8[gds]
echo opvalue vout $&v(out)
ac lin 1 1 1
let gain = db(v(out) / v(inn))
echo gainpoint 0.60 $&gain
.endc

.end
