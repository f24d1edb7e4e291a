Open-loop gain, loop stability, settling and supply of residue_amp
* ----------------------------------------------------------------------------
* amplifier.sp
* Gain, stability and settling of the residue amplifier
* ----------------------------------------------------------------------------
*
* Each measurement has its own amplifier, and each loop has twins for the
* voltage and the current injection, so one AC run serves all of them.
* Every amplifier sits inside a DC servo, an inductor with a level shift
* from OUT to the summing node, that holds OUT at 0.60 V in the operating
* point and is open at every frequency that is measured (1e12 H for the
* gain amplifier, 1e9 H elsewhere).
*
* The open-loop gain is v(out)/v(inn) at 1 Hz, driven through 1 F at INN,
* at each output level from 0.28 V to 0.92 V in 20 mV steps. The loop gain
* of the A and H configurations is broken at the INN gate and found from a
* voltage and a current injection there. The gate is a unilateral break
* (the reverse path through Cgd of XM2 ends on the low-impedance fold), so
* T = -(v1 - 1 - i2) / (v1 - 2 - i2), with v1 the summing node voltage
* under voltage injection and i2 the probe current under current injection.
*
* The A-phase steps move both C1 halves from 0.60 V to VRH or VRL, so OUT
* moves by about 0.3 V either way, and settle_ns is the later of the two
* last crossings of 0.1 mV from the value at 1 us. CLOAD stands for the
* comparators and switches on OUT. Its 86 fF are the 50 fF set with a
* plain latch pair of 25 fF at VIN, and 36 fF more for the preamplifier
* inputs, which give 50 fF to 61 fF at VIN = 0.45 V to 0.75 V over the
* three corners (kickback_study_cin.sp on the schematic). Noise is
* input-referred and integrated from 1 kHz to the A loop's unity-gain
* frequency.

.param vx     = 1.30
.param vrh    = 0.90
.param vrl    = 0.30
.param vstart = 0.60
.param ibias  = 2u
.param cload  = 86f
.param lservo = 1e9

.option reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear
.csparam vx = {vx}
.csparam vstart = {vstart}

* ----------------------------------------------------------------------------
* Supply and references
* ----------------------------------------------------------------------------

vdd      vdd   0     dc {vdd}
vvx      vxr   0     dc {vx}

* ----------------------------------------------------------------------------
* Open-loop gain and supply current
* ----------------------------------------------------------------------------

* The bias current is drawn from the same supply ammeter, so supply_ua
* counts it.
vsupg    vdd   vdd_g dc 0
ibg      vdd_g ib_g  dc {ibias}
xg       vxr   inn_g out_g ib_g vdd_g 0 residue_amp
vlevg    lev_g out_g dc {vx - vstart}
lsrvg    lev_g inn_g 1e12
cacg     inn_g ac_g  1
vacg     ac_g  0     dc 0 ac 1

* ----------------------------------------------------------------------------
* A configuration, residue falling by 0.3 V, voltage injection
* ----------------------------------------------------------------------------

ibf      vdd   ib_f  dc {ibias}
xf       vxr   inn_f out_f ib_f vdd 0 residue_amp
xcapf    x_f   x_f   a_f   a_f   out_f 0 cap_array
vdacf    a_f   0     pwl(0 {vstart} 20n {vstart} 21n {vrh})
clf      out_f 0     {cload}
vlevf    lev_f out_f dc {vx - vstart}
lsrvf    lev_f x_f   {lservo}
vinjf    x_f   inn_f dc 0 ac 1

* ----------------------------------------------------------------------------
* A configuration, current injection
* ----------------------------------------------------------------------------

ibc      vdd   ib_c  dc {ibias}
xc       vxr   inn_c out_c ib_c vdd 0 residue_amp
xcapc    x_c   x_c   a_c   a_c   out_c 0 cap_array
vdacc    a_c   0     dc {vstart}
clc      out_c 0     {cload}
vlevc    lev_c out_c dc {vx - vstart}
lsrvc    lev_c x_c   {lservo}
vinjc    x_c   inn_c dc 0
iinjc    0     inn_c dc 0 ac 1

* ----------------------------------------------------------------------------
* A configuration, residue rising by 0.3 V
* ----------------------------------------------------------------------------

ibr      vdd   ib_r  dc {ibias}
xr       vxr   x_r   out_r ib_r vdd 0 residue_amp
xcapr    x_r   x_r   a_r   a_r   out_r 0 cap_array
vdacr    a_r   0     pwl(0 {vstart} 20n {vstart} 21n {vrl})
clr      out_r 0     {cload}
vlevr    lev_r out_r dc {vx - vstart}
lsrvr    lev_r x_r   {lservo}

* ----------------------------------------------------------------------------
* H configuration, every capacitor from OUT to X, voltage injection
* ----------------------------------------------------------------------------

ibh      vdd   ib_h  dc {ibias}
xh       vxr   inn_h out_h ib_h vdd 0 residue_amp
xcaph    x_h   x_h   out_h out_h out_h 0 cap_array
clh      out_h 0     {cload}
vlevh    lev_h out_h dc {vx - vstart}
lsrvh    lev_h x_h   {lservo}
vinjh    x_h   inn_h dc 0 ac 1

* ----------------------------------------------------------------------------
* H configuration, current injection
* ----------------------------------------------------------------------------

ibk      vdd   ib_k  dc {ibias}
xk       vxr   inn_k out_k ib_k vdd 0 residue_amp
xcapk    x_k   x_k   out_k out_k out_k 0 cap_array
clk      out_k 0     {cload}
vlevk    lev_k out_k dc {vx - vstart}
lsrvk    lev_k x_k   {lservo}
vinjk    x_k   inn_k dc 0
iinjk    0     inn_k dc 0 ac 1

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1

* supply at the starting level
op
let supply_ua = i(vsupg) * 1e6
print supply_ua

* open-loop gain over the output range
* The rows are echoed without an equals sign, so they are not figures.
* amplifier_post.py reads them from the log.
foreach level 0.28 0.30 0.32 0.34 0.36 0.38 0.40 0.42 0.44 0.46 0.48 0.50 0.52 0.54 0.56 0.58 0.60 0.62 0.64 0.66 0.68 0.70 0.72 0.74 0.76 0.78 0.80 0.82 0.84 0.86 0.88 0.90 0.92
  let shift = vx - $level
  alter vlevg dc = $&shift
  ac lin 1 1 1
  let gain = db(v(out_g) / v(inn_g))
  echo gainpoint $level $&gain
  destroy
end
let shift = vx - vstart
alter vlevg dc = $&shift

* loop gain of both configurations
ac dec 40 10k 2g
let loop_a = -(v(x_f) - 1 - i(vinjc)) / (v(x_f) - 2 - i(vinjc))
let loop_h = -(v(x_h) - 1 - i(vinjk)) / (v(x_h) - 2 - i(vinjk))
let loop_a_db  = db(loop_a)
let loop_h_db  = db(loop_h)
let loop_a_deg = cph(loop_a) * 180 / pi
let loop_h_deg = cph(loop_h) * 180 / pi
meas ac ugf_a when loop_a_db = 0 fall = 1
meas ac ugf_h when loop_h_db = 0 fall = 1
meas ac phase_a find loop_a_deg at = ugf_a
meas ac phase_h find loop_h_deg at = ugf_h
let ugf_a_mhz = ugf_a / 1e6
let ugf_h_mhz = ugf_h / 1e6
let pm_a_deg  = 180 + phase_a
let pm_h_deg  = 180 + phase_h
print ugf_a_mhz pm_a_deg ugf_h_mhz pm_h_deg

* input-referred noise up to the A loop's unity-gain frequency
let fstop = ugf_a
noise v(out_g) vacg dec 20 1k $&fstop
let noise_uv = inoise_total * 1e6
print noise_uv

* settling of both steps to 0.1 mV of the final value
* The servo inductors are made small enough for the transient to start.
* 1e5 H moves under 0.01 uV of charge onto C2 in 1 us.
foreach servo lsrvg lsrvf lsrvc lsrvr lsrvh lsrvk
  alter $servo = 1e5
end
tran 0.1n 1020n 0 0.2n
let last   = length(time) - 1
let err_f  = abs(v(out_f) - v(out_f)[last])
let err_r  = abs(v(out_r) - v(out_r)[last])
meas tran cross_f when err_f = 1e-4 cross = last
meas tran cross_r when err_r = 1e-4 cross = last
let settle_fall_ns = (cross_f - 20n) * 1e9
let settle_rise_ns = (cross_r - 20n) * 1e9
let settle_ns = settle_fall_ns
if settle_rise_ns > settle_ns
  let settle_ns = settle_rise_ns
end
let step_fall_mv = (v(out_f)[last] - vstart) * 1e3
let step_rise_mv = (v(out_r)[last] - vstart) * 1e3
print settle_fall_ns settle_rise_ns settle_ns step_fall_mv step_rise_mv
.endc

.end
