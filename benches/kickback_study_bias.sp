Preamplifier gain, tail headroom and static current of the kickback candidate
* ----------------------------------------------------------------------------
* kickback_study_bias.sp
* Preamplifier gain, headroom and static current
* ----------------------------------------------------------------------------
*
* For a comparator_pair with preamplifiers, as in kickback_study.sp. XL sits
* 2 mV above VCL and XH 2 mV above VCH with STROBE low, so the preamplifier
* outputs of the comparator under test give its gain. Rows are echoed as
* "bias SIDE GAIN TAIL_V", the tail's source-drain voltage, and
* "static UA", the current of XL with STROBE low, IBIAS included.
*
* At tt the operating point can leave the held outputs at their metastable
* point, where they draw current, even with a nodeset. The static current
* is therefore taken after one strobe has set them, over the last 50 ns.

.param vcl     = 0.525
.param vch     = 0.675
.param ibcmp   = 1u
.param over    = 2m

.csparam over = {over}

vdd      vdd    0      dc {vdd}
vvcl     vcl    0      dc {vcl}
vvch     vch    0      dc {vch}
vstb     stb    0      pulse(0 {vdd} 10n 0.5n 0.5n 50n 1)

vinl     vin_l  0      dc {vcl + over}
vsupl    vdd    vdd_l  dc 0
ibl      vdd_l  ibc_l  dc {ibcmp}
xl       vin_l  vcl    vch    stb   ql_l  qh_l  ibc_l vdd_l 0     comparator_pair

vinh     vin_h  0      dc {vch + over}
ibh      vdd    ibc_h  dc {ibcmp}
xh       vin_h  vcl    vch    stb   ql_h  qh_h  ibc_h vdd   0     comparator_pair

.control
set num_threads=1
op
let gain_l = (v(xl.l_ap) - v(xl.l_an)) / over
let gain_h = (v(xh.h_ap) - v(xh.h_an)) / over
let tail_l = v(vdd) - v(xl.l_at)
let tail_h = v(vdd) - v(xh.h_at)
echo bias l $&gain_l $&tail_l
echo bias h $&gain_h $&tail_h

tran 0.5n 200n
meas tran static_a avg i(vsupl) from=150n to=200n
let static_ua = static_a * 1e6
echo static $&static_ua
.endc

.end
