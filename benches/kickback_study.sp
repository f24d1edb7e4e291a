Kickback study of comparator_pair candidates on the column's residue node
* ----------------------------------------------------------------------------
* kickback_study.sp
* Kickback, drawn charge and threshold shift of candidates
* ----------------------------------------------------------------------------
*
* A copy of comparator_kickback.sp, for a comparator_pair with an IBIAS
* port that sinks IBCMP from VDD. VQ sits in the input line of XK, so the
* charge that the comparators draw from OUT is integrated from the strobe
* edge over 10 ns and over the whole strobe, and echoed per level as
* "charge LEVEL_mV FIRST_fC STROBE_fC". A cell without a preamplifier
* takes the wrapper of kickback_study_cells.spice, which ties IBIAS to VDD.

.param vcl     = 0.525
.param vch     = 0.675
.param vx      = 1.30
.param ibias   = 2u
.param phase   = 200n
.param tstrobe = 50n
.param tedge   = 0.5n
.param tdecide = 80n
.param ibcmp   = 1u

.option reltol=1e-4 vntol=1e-6 abstol=1e-13 method=gear

* The held outputs are bistable while the strobe is low, so the operating
* point is steered to one state.
.nodeset v(ql_k)=0 v(qh_k)=0 v(ql_i)=0 v(qh_i)=0

.csparam vx      = {vx}
.csparam phase   = {phase}
.csparam vcl     = {vcl}
.csparam vch     = {vch}
.csparam tdecide = {tdecide}
.csparam tstrobe = {tstrobe}

* ----------------------------------------------------------------------------
* Supply, references and strobe
* ----------------------------------------------------------------------------

vdd      vdd    0      dc {vdd}
vvcl     vcl    0      dc {vcl}
vvch     vch    0      dc {vch}
vvx      vxr    0      dc {vx}
vstb     stb    0      pulse(0 {vdd} {phase / 2} {tedge} {tedge} {tstrobe} {2 * phase})

* ----------------------------------------------------------------------------
* Comparators on the amplifier output
* ----------------------------------------------------------------------------

ibk      vdd    ib_k   dc {ibias}
xamp     vxr    x_k    out_k  ib_k  vdd   0     residue_amp
xcap     vxr    x_k    out_k  out_k out_k 0     cap_array
vlev     lev_k  out_k  dc {vx - vcl}
lsrv     lev_k  x_k    1e5
vq       out_k  in_k   dc 0
ibck     vdd    ibc_k  dc {ibcmp}
xk       in_k   vcl    vch    stb   ql_k  qh_k  ibc_k vdd   0     comparator_pair

* the same comparators on an ideal source, for the threshold search
vini     vin_i  0      dc {vcl}
ibci     vdd    ibc_i  dc {ibcmp}
xi       vin_i  vcl    vch    stb   ql_i  qh_i  ibc_i vdd   0     comparator_pair

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* The rows are echoed without an equals sign, so they are not figures.
* comparator_post.py reads them from the log.
.control
set num_threads=1
let tbase = phase / 2 - 1n
let tedge = phase / 2

let level_0 = 0.450
let level_1 = 0.525
let level_2 = 0.600
let level_3 = 0.675
let level_4 = 0.750
foreach step 0 1 2 3 4
  let level = level_{$step}
  let servo = vx - level
  alter vlev dc = $&servo
  tran 0.5n $&phase 0 1n

  let level_mv = level * 1e3
  meas tran base_v find v(out_k) at=$&tbase
  let deviation = abs(v(out_k) - base_v)
  meas tran peak_v max deviation from=$&tedge to=$&phase
  meas tran end_v find v(out_k) at=$&phase
  let peak_mv = peak_v * 1e3
  let left_mv = abs(end_v - base_v) * 1e3
  let drift_mv = (base_v - level) * 1e3
  echo kickback $&level_mv $&peak_mv $&left_mv $&drift_mv
  let tfirst = tedge + 10n
  let tlast  = tedge + tstrobe
  meas tran first_c integ i(vq) from=$&tedge to=$&tfirst
  meas tran strobe_c integ i(vq) from=$&tedge to=$&tlast
  let first_fc  = first_c * 1e15
  let strobe_fc = strobe_c * 1e15
  echo charge $&level_mv $&first_fc $&strobe_fc
  destroy
end

* threshold of each comparator on OUT and on the ideal source
let tread  = phase / 2 + tdecide
let ref_l  = vcl
let ref_h  = vch
foreach side l h
  set q_k = q{$side}_k
  set q_i = q{$side}_i
  let lo_k = -0.2048
  let hi_k = 0.2048
  let lo_i = -0.2048
  let hi_i = 0.2048
  repeat 11
    let mid_k   = (lo_k + hi_k) / 2
    let mid_i   = (lo_i + hi_i) / 2
    let servo   = vx - ref_{$side} - mid_k
    let drive_i = ref_{$side} + mid_i
    alter vlev dc = $&servo
    alter vini dc = $&drive_i
    tran 1n $&tread 0 2n
    let last  = length(time) - 1
    let limit = v(vdd)[last] / 2
    set above_k = 0
    set above_i = 0
    if v($q_k)[last] > limit
      set above_k = 1
    end
    if v($q_i)[last] > limit
      set above_i = 1
    end
    destroy
    if $above_k = 1
      let hi_k = mid_k
    else
      let lo_k = mid_k
    end
    if $above_i = 1
      let hi_i = mid_i
    else
      let lo_i = mid_i
    end
  end
  let found_k = (lo_k + hi_k) / 2 * 1e3
  let found_i = (lo_i + hi_i) / 2 * 1e3
  if lo_k = -0.2048 | hi_k = 0.2048 | lo_i = -0.2048 | hi_i = 0.2048
    echo loaded $side unbracketed
  else
    echo loaded $side $&found_k $&found_i
  end
end
.endc

.end
