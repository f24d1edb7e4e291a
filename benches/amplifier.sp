Open-loop gain, loop stability, settling and supply of residue_amp
* ----------------------------------------------------------------------------
* amplifier.sp
* Gain, stability and settling of the residue amplifier
* ----------------------------------------------------------------------------
*
* One amplifier and one extracted cap_array serve every measurement. The
* array's ports reach OUT and the DAC source through resistor switches
* without noise, and the switches, CLOAD, the 1 F coupling, the injection
* sources and the servo are set with alter before each analysis. A DC
* servo, an inductor with a level shift from OUT to the summing node, holds
* OUT at its level in every operating point. It is 1e12 H for the gain and
* noise, 1e9 H for the loop gain and 1e5 H for the transients, so it is
* open at every frequency that is measured.
*
* The setups are given below. The array hangs on the summing node alone in
* the open-loop setup, so OUT carries the amplifier and nothing else.
*
*   setup       array F   array A, B   CLOAD   coupling   servo
*   open loop   open      DAC          0       1 F        1e12 H
*   A           OUT       DAC          86 fF   0          1e9 H, 1e5 H
*   H           OUT       OUT          86 fF   0          1e9 H
*
* The open-loop gain is v(out)/v(inn) at 1 Hz, driven through 1 F at INN,
* at each output level from 0.28 V to 0.92 V in 20 mV steps. The loop gain
* of the A and H setups is broken at the INN gate and found from a voltage
* injection and then a current injection there. The gate is a unilateral
* break (the reverse path through Cgd of XM2 ends on the low-impedance
* fold), so T = -(v1 - 1 - i2) / (v1 - 2 - i2), with v1 the summing node
* voltage under voltage injection and i2 the probe current under current
* injection.
*
* The A-phase steps move both C1 halves from 0.60 V to VRH or VRL, so OUT
* moves by about 0.3 V either way, one transient each, and settle_ns is the
* later of the two last crossings of 0.1 mV from the value at 1 us. CLOAD
* stands for the comparators and switches on OUT. Its 86 fF are the 50 fF
* set with a plain latch pair of 25 fF at VIN, and 36 fF more for the
* preamplifier inputs, which give 50 fF to 61 fF at VIN = 0.45 V to 0.75 V
* over the three corners (kickback_study_cin.sp on the schematic). Noise is
* input-referred and integrated from 1 kHz to the A loop's unity-gain
* frequency, in the open-loop setup.
*
* A run takes 26.4 s, 25.7 s and 27.3 s of CPU at tt, ss_hot and ff_cold,
* where the deck with an amplifier for each measurement took 303 s, 292 s
* and 317 s (ngspice -b run.sp under /usr/bin/time, in the run folders of
* signoff sim signoff/column.toml amplifier --corner tt,ss_hot,ff_cold at
* 68220ef and of make at 0e4b0b5). Tolerances, servo values and the step
* limit are those of that deck, and no figure moved by more than 0.003 ns,
* 0.001 degree, 0.0001 dB or 0.001 uA at the three corners.

.param vx     = 1.30
.param vrh    = 0.90
.param vrl    = 0.30
.param vstart = 0.60
.param ibias  = 2u
.param cload  = 86f
.param ron    = 1
.param roff   = 1e15

.option reltol=1e-5 vntol=1e-7 abstol=1e-13 method=gear
.csparam vx     = {vx}
.csparam vrl    = {vrl}
.csparam vstart = {vstart}
.csparam cload  = {cload}
.csparam ron    = {ron}
.csparam roff   = {roff}

* ----------------------------------------------------------------------------
* Supply and references
* ----------------------------------------------------------------------------

* The bias current is drawn from the same supply ammeter, so supply_ua
* counts it.
vdd      vdd   0     dc {vdd}
vvx      vxr   0     dc {vx}
vsup     vdd   vdd_a dc 0
ibs      vdd_a ib    dc {ibias}

* ----------------------------------------------------------------------------
* Amplifier and array
* ----------------------------------------------------------------------------

xamp     vxr   inn   out  ib   vdd_a 0 residue_amp
xcap     x     x     c1   c1   f     0 cap_array

* A closed switch is 1 Ohm, not less. With ron = 1m the first 100 ns of the
* falling step took about 15 Newton iterations a time step, against 3 at
* 1 Ohm (ngspice -b at tt, the transient alone, on this deck at 68220ef).
rf       f     out   {roff} noisy=0
rdac     c1    dac   {ron}  noisy=0
rfb      c1    out   {roff} noisy=0
vdac     dac   0     pwl(0 {vstart} 20n {vstart} 21n {vrh})
cl       out   0     0

* ----------------------------------------------------------------------------
* Servo, injection and gain drive
* ----------------------------------------------------------------------------

vlev     lev   out   dc {vx - vstart}
lsrv     lev   x     1e12
vinj     x     inn   dc 0 ac 0
iinj     0     inn   dc 0 ac 0
cac      inn   drv   1
vac      drv   0     dc 0 ac 1

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1

* supply at the starting level, open loop
op
let supply_ua = i(vsup) * 1e6
print supply_ua

* open-loop gain over the output range
* The rows are echoed without an equals sign, so they are not figures.
* amplifier_post.py reads them from the log.
foreach level 0.28 0.30 0.32 0.34 0.36 0.38 0.40 0.42 0.44 0.46 0.48 0.50 0.52 0.54 0.56 0.58 0.60 0.62 0.64 0.66 0.68 0.70 0.72 0.74 0.76 0.78 0.80 0.82 0.84 0.86 0.88 0.90 0.92
  let shift = vx - $level
  alter vlev dc = $&shift
  ac lin 1 1 1
  let gain = db(v(out) / v(inn))
  echo gainpoint $level $&gain
  destroy
end
let shift = vx - vstart
alter vlev dc = $&shift

* A setup
alter rf = $&ron
alter cl = $&cload
alter cac = 0
alter vac acmag = 0
alter lsrv = 1e9

* A loop, voltage then current injection
alter vinj acmag = 1
ac dec 40 10k 2g
let v1_a = v(x)
set inject_a = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10k 2g
let loop_a = -({$inject_a}.v1_a - 1 - i(vinj)) / ({$inject_a}.v1_a - 2 - i(vinj))
let loop_a_db  = db(loop_a)
let loop_a_deg = cph(loop_a) * 180 / pi
meas ac ugf_a when loop_a_db = 0 fall = 1
meas ac phase_a find loop_a_deg at = ugf_a
let ugf_a_mhz = ugf_a / 1e6
let pm_a_deg  = 180 + phase_a
print ugf_a_mhz pm_a_deg
set loop_plot = $curplot
alter iinj acmag = 0

* H setup, C1 on OUT
alter rdac = $&roff
alter rfb = $&ron

* H loop, voltage then current injection
alter vinj acmag = 1
ac dec 40 10k 2g
let v1_h = v(x)
set inject_h = $curplot
alter vinj acmag = 0
alter iinj acmag = 1
ac dec 40 10k 2g
let loop_h = -({$inject_h}.v1_h - 1 - i(vinj)) / ({$inject_h}.v1_h - 2 - i(vinj))
let loop_h_db  = db(loop_h)
let loop_h_deg = cph(loop_h) * 180 / pi
meas ac ugf_h when loop_h_db = 0 fall = 1
meas ac phase_h find loop_h_deg at = ugf_h
let ugf_h_mhz = ugf_h / 1e6
let pm_h_deg  = 180 + phase_h
print ugf_h_mhz pm_h_deg
alter iinj acmag = 0

* input-referred noise up to the A loop's unity-gain frequency, open loop
alter rf = $&roff
alter rdac = $&ron
alter rfb = $&roff
alter cl = 0
alter cac = 1
alter vac acmag = 1
alter lsrv = 1e12
let fstop = {$loop_plot}.ugf_a
noise v(out) vac dec 20 1k $&fstop
let noise_uv = inoise_total * 1e6
print noise_uv

* A setup for both steps
* 1e5 H lets the transient start and moves under 0.01 uV of charge onto C2
* in 1 us.
alter rf = $&ron
alter cl = $&cload
alter cac = 0
alter vac acmag = 0
alter lsrv = 1e5

* residue falling by 0.3 V
tran 0.1n 1020n 0 0.2n
let last  = length(time) - 1
let err_f = abs(v(out) - v(out)[last])
meas tran cross_f when err_f = 1e-4 cross = last
let settle_fall_ns = (cross_f - 20n) * 1e9
let step_fall_mv   = (v(out)[last] - vstart) * 1e3
print settle_fall_ns step_fall_mv
set fall_plot = $curplot

* residue rising by 0.3 V
alter vdac pwl = [ 0 $&vstart 20n $&vstart 21n $&vrl ]
tran 0.1n 1020n 0 0.2n
let last  = length(time) - 1
let err_r = abs(v(out) - v(out)[last])
meas tran cross_r when err_r = 1e-4 cross = last
let settle_rise_ns = (cross_r - 20n) * 1e9
let step_rise_mv   = (v(out)[last] - vstart) * 1e3
print settle_rise_ns step_rise_mv

let settle_ns = {$fall_plot}.settle_fall_ns
if settle_rise_ns > settle_ns
  let settle_ns = settle_rise_ns
end
print settle_ns
.endc

.end
