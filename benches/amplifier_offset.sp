Input offset of residue_amp
* ----------------------------------------------------------------------------
* amplifier_offset.sp
* Input offset of the residue amplifier
* ----------------------------------------------------------------------------
*
* A 1e12 H servo with a level shift closes the loop at DC and holds OUT at
* 0.60 V, so the offset is v(INN) - v(INP) at that level, the systematic
* part included. One run is one mismatch sample.

.param vx     = 1.30
.param vout   = 0.60
.param ibias  = 2u

.option reltol=1e-6 vntol=1e-9

vdd      vdd   0     dc {vdd}
vvx      vxr   0     dc {vx}
ib       vdd   ib    dc {ibias}
xamp     vxr   inn   out   ib    vdd   0     residue_amp
vlev     lev   out   dc {vx - vout}
lsrv     lev   inn   1e12

.control
set num_threads=1
op
let offset_mv = (v(inn) - v(vxr)) * 1e3
print offset_mv
.endc

.end
