Switch on-resistance and mirror ratios of the primitive specimens
* ----------------------------------------------------------------------------
* devices.sp
* Switch on-resistance and mirror ratios
* ----------------------------------------------------------------------------
*
* Each switch is closed by CTL at the supply and carries 1 mV between A
* and B. The transmission gate is swept over the 0.3 V to 0.9 V signal
* range, the PMOS switch sits at the 1.30 V of the top plates. Each mirror
* takes 5 uA into IN, and OUT is held at the voltage of IN, so the figure
* is the ratio alone and not the output conductance.

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

vdd      vdd   0      dc {vdd}

* ----------------------------------------------------------------------------
* Switches
* ----------------------------------------------------------------------------

xtg      a_tg  b_tg   vdd  vdd  0  switch_tg
va_tg    a_tg  0      dc 0.60
vb_tg    b_tg  a_tg   dc 1m

xsp      a_p   b_p    vdd  vdd  0  switch_p
va_p     a_p   0      dc 1.30
vb_p     b_p   a_p    dc 1m

xsn      a_n   b_n    vdd  vdd  0  switch_n
va_n     a_n   0      dc 0.30
vb_n     b_n   a_n    dc 1m

* ----------------------------------------------------------------------------
* Mirrors
* ----------------------------------------------------------------------------

xmn      in_n  out_n  0    mirror_n
iin_n    vdd   in_n   dc 5u
eout_n   o_n   0      in_n 0 1
vmo_n    o_n   out_n  dc 0

xmp      in_p  out_p  vdd  mirror_p
iin_p    in_p  0      dc 5u
eout_p   o_p   0      in_p 0 1
vmo_p    out_p o_p    dc 0

* ----------------------------------------------------------------------------
* Pair
* ----------------------------------------------------------------------------

* Both devices are diode-connected on a tail held at 0.60 V and take 5 uA
* each, so the gate difference is the offset at equal currents.
xdp      d1    d1     d2   d2   s_dp 0  diffpair_cc
vs_dp    s_dp  0      dc 0.60
i1_dp    vdd   d1     dc 5u
i2_dp    vdd   d2     dc 5u

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1

op
let ron_p_kohm = 1e-3 / abs(i(vb_p)) / 1e3
let ron_n_kohm = 1e-3 / abs(i(vb_n)) / 1e3
let mirror_n_error_pct = (i(vmo_n) / 5u / 4 - 1) * 100
let mirror_p_error_pct = (i(vmo_p) / 5u / 2 - 1) * 100
print ron_p_kohm
print ron_n_kohm
print mirror_n_error_pct
print mirror_p_error_pct
let pair_offset_mv = (v(d1) - v(d2)) * 1000
print pair_offset_mv

dc va_tg 0.30 0.90 0.01
let ron_tg = 1e-3 / abs(i(vb_tg)) / 1e3
let ron_tg_kohm = vecmax(ron_tg)
print ron_tg_kohm
.endc

.end
