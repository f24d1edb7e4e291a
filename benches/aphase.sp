One sample phase and one A phase on the moscap_nvt array
* ----------------------------------------------------------------------------
* aphase.sp
* Sample and amplify phase of the capacitor array
* ----------------------------------------------------------------------------
*
* The runner writes corner.spice, cells.spice and case.spice into the run
* folder and starts ngspice there.
*
* The amplifier is a transconductor with its output resistance to VMID, so
* its DC transfer is VOUT = VMID - A (V(X) - VX) with A = gm ro = 1e4.
* A clipped voltage source behind ro would slew at under 0.1 V/us, so the
* current is limited instead. With C2 feeding back about half of VOUT,
* VOUT settles with a time constant of about 8 ns, well below the phase
* and well above the switch time constants.

.include corner.spice
.include cells.spice
.include case.spice

.param vmid  = 0.60
.param gm    = 400u
.param ro    = 25meg
.param imax  = 50u
.param cload = 1p
.param gclip = 1m

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdd      vdd   0     dc {vdd}
vvx      vxr   0     dc {vx}
vin      vs    0     dc {v0}
vra      ra    0     dc {ra}
vrb      rb    0     dc {rb}
vmid     mid   0     dc {vmid}

* ----------------------------------------------------------------------------
* Phase controls
* ----------------------------------------------------------------------------

* Top plates open at 195 ns, bottom plates at 200 ns, A closes at 205 ns.
vst      st    0     pwl(0 {vdd} 195n {vdd} 196n 0)
vsb      sb    0     pwl(0 {vdd} 200n {vdd} 201n 0)
vph      ph    0     pwl(0 0 205n 0 206n {vdd})

* ----------------------------------------------------------------------------
* Capacitor array
* ----------------------------------------------------------------------------

xcap     t1    x     a     b     f     0     moscap_nvt

* ----------------------------------------------------------------------------
* Sample switches
* ----------------------------------------------------------------------------

xst_t1   vxr   t1    st    vdd   0     switch_p
xst_x    vxr   x     st    vdd   0     switch_p
xsb_a    vs    a     sb    vdd   0     switch_tg
xsb_b    vs    b     sb    vdd   0     switch_tg
xsb_f    vs    f     sb    vdd   0     switch_tg

* ----------------------------------------------------------------------------
* Amplify switches
* ----------------------------------------------------------------------------

xph_t1   x     t1    ph    vdd   0     switch_p
xph_a    ra    a     ph    vdd   0     switch_tg
xph_b    rb    b     ph    vdd   0     switch_tg
xph_f    vout  f     ph    vdd   0     switch_tg

* ----------------------------------------------------------------------------
* Amplifier stand-in
* ----------------------------------------------------------------------------

bgm      0     vout  i = {imax} * tanh({gm} * (v(vxr) - v(x)) / {imax})
rout     vout  mid   {ro}
cout     vout  0     {cload}

* The clip pulls VOUT back with gclip outside 0.1 V to 1.4 V. Each side is
* a hyperbolic ramp with a 1 mV knee, which rises monotonically, so the
* operating point is unique. It leaks under 1 nA at mid-range.
bclip    vout  0     i = {gclip} / 2 * (v(vout) - 1.4 + sqrt((v(vout) - 1.4)^2 + 1u)
+                      - (0.1 - v(vout)) - sqrt((0.1 - v(vout))^2 + 1u))

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
set num_threads=1

* The default tolerances leave up to 0.7 mV of error in the residue with
* the extracted switches. These move it by less than 10 uV from a run at
* a fifth of the time step.
option reltol=1e-6 vntol=1e-8 abstol=1e-15
tran 50p 400n 0 100p

meas tran x_held       find v(x)    at=199n
meas tran vout_sample  find v(vout) at=204n
meas tran x_sample     find v(x)    at=204n
meas tran vout_settle  find v(vout) at=300n
meas tran vout_end     find v(vout) at=400n
meas tran x_end        find v(x)    at=400n

* The rows are echoed without an equals sign, so signoff does not read
* them as figures. coomcap.study.aphase reads them from the log.
echo aphase_sample $&vout_sample $&x_held $&x_sample
echo aphase_settle $&vout_settle
echo aphase $&vout_end $&x_end
.endc

.end
