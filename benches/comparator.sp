Offset, decision time and supply of comparator_pair
* ----------------------------------------------------------------------------
* comparator.sp
* Strobed offset search and dynamics of the comparators
* ----------------------------------------------------------------------------
*
* One run is one mismatch sample. XSL is searched at its VCL comparator and
* XSH at its VCH comparator, both in the same transients, and each keeps
* its mismatch over every step.
*
* Each search step is a fresh transient from the operating point with one
* strobe, and the held output is read TDECIDE after the strobe edge. The
* search steps out from zero until the decision flips and then bisects, to
* the 0.2 mV bracket that eleven bisection steps over +-204.8 mV would
* leave, and its centre is echoed. A search that finds no flip inside
* +-204.8 mV has not found the threshold, and its row says so. TDECIDE is
* 25 ns, and decision_ns is 9.1 ns to 10.6 ns over the corners in the run
* named below.
*
* The decision time is taken at 1 mV past each instance's own threshold,
* after a first strobe 50 mV on the other side, in both directions. The
* same two transients give the supply of XSL over the first strobe period,
* its 1 uA of IBIAS included. Mismatch samples skip them, because only the
* offset row takes samples; the run echoes the kit's mismatch switch so
* that the post script knows which rows to expect.
* The kickback on the column's residue node is run by its own bench,
* comparator_kickback.sp, because its load is the extracted amplifier and
* array, and it needs no mismatch samples.
*
* VSHIFT sits in series with both search inputs, so a known shift must move
* the found thresholds by the same amount.
*
* CPU per run, from /usr/bin/time on copies of the run folders of .ci/run
* at e73d3b0, each beside its twin from .ci/run at 5b83c93 (the deck with
* eleven bisection steps, read at 85 ns, in brackets): 11.7 s (21.8 s) for
* a mismatch sample, the mean of 90, and 17.0 s (27.3 s) without mismatch,
* the mean of 3. The two decision transients cost about 5 s of the latter.

.param vcl          = 0.525
.param vch          = 0.675
.param period       = 200n
.param tstrobe      = 100n
.param tedge        = 0.5n
.param tdecide      = 25n
.param vshift       = 0
.param ibcmp        = 1u
.param search_steps = 16
.param search_trtol = 14

.option reltol=1e-4 vntol=1e-6 abstol=1e-13 method=gear

* The held outputs are bistable while the strobe is low. A nodeset let the
* operating point settle on their metastable point at ff_cold, so each one
* is held low while the operating point is solved and let go at time zero.
.ic v(ql_sl)=0 v(qh_sl)=0 v(ql_sh)=0 v(qh_sh)=0

* Preamplifier outputs near their level. Without this guess the Newton
* iteration of the operating point fails at ff_cold, and the gmin stepping
* that follows costs about as much as the search step's transient.
.nodeset v(xsl.l_an)=0.74 v(xsl.l_ap)=0.74 v(xsl.h_an)=0.74 v(xsl.h_ap)=0.74
.nodeset v(xsh.l_an)=0.74 v(xsh.l_ap)=0.74 v(xsh.h_an)=0.74 v(xsh.h_ap)=0.74

.csparam vcl          = {vcl}
.csparam vch          = {vch}
.csparam tstrobe      = {tstrobe}
.csparam tdecide      = {tdecide}
.csparam period       = {period}
.csparam mismatch     = {MC_MM_SWITCH}
.csparam search_steps = {search_steps}
.csparam search_trtol = {search_trtol}

* ----------------------------------------------------------------------------
* Supply and references
* ----------------------------------------------------------------------------

vdd      vdd    0      dc {vdd}
vvcl     vcl    0      dc {vcl}
vvch     vch    0      dc {vch}
vstb     stb    0      pulse(0 {vdd} 5n {tedge} {tedge} {tstrobe} {period})

* ----------------------------------------------------------------------------
* Search and decision instances
* ----------------------------------------------------------------------------

* VPRE moves each input away from its level until the first strobe ends.
vpre     pre    0      dc 0
vshift   vsh    0      dc {vshift}

vinl     vin_l  0      dc {vcl}
bprel    vin_sl 0      v = v(vin_l) + v(vsh) + v(pre) * u(150n - time)
vsupp    vdd    vdd_sl dc 0
ibsl     vdd_sl ibc_sl dc {ibcmp}
xsl      vin_sl vcl    vch    stb   ql_sl qh_sl ibc_sl vdd_sl 0    comparator_pair

vinh     vin_h  0      dc {vch}
bpreh    vin_sh 0      v = v(vin_h) + v(vsh) + v(pre) * u(150n - time)
ibsh     vdd    ibc_sh dc {ibcmp}
xsh      vin_sh vcl    vch    stb   ql_sh qh_sh ibc_sh vdd   0     comparator_pair

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.control
set num_threads=1
let tread = 5n + tdecide
let tlong = 5n + period + tdecide

* offset search of both instances at once
* The rows are echoed without an equals sign, so they are not figures.
* comparator_post.py reads them from the log.
* The search runs at twice the default trtol. A bisection of 17 steps, to a
* 3.1 uV bracket, on copies of the same run folders (tt, ss_hot, ff_cold
* and samples 1 and 2 of each, deck at f50d59e) moved each threshold by
* 0.016 mV or less at trtol 14 against trtol 7. The decision transients run
* at the default.
option trtol=$&search_trtol

* Each search steps out from zero, 12.8 mV and then twice as far each time,
* until its decision flips, and then bisects to a 0.2 mV bracket. Every
* step lies on the 0.2 mV grid of a bisection over +-204.8 mV, so the
* bracket is the one that such a bisection finds, in about eight steps
* for a threshold inside 12.8 mV instead of eleven. A search that passes
* 204.8 mV stops, and its row says it is unbracketed. The count of
* transients is bounded by search_steps.
let edge   = 0.2048
let first  = edge / 16
let finest = edge / 1024
let lo_l = 0
let hi_l = 0
let lo_h = 0
let hi_h = 0
let have_lo_l = 0
let have_hi_l = 0
let have_lo_h = 0
let have_hi_h = 0
let mid_l = 0
let mid_h = 0
let done_l = 0
let done_h = 0
let count = 0
while done_l = 0 | done_h = 0
  let count = count + 1
  if count > search_steps
    break
  end
  let drive_l = vcl + mid_l
  let drive_h = vch + mid_h
  alter vinl dc = $&drive_l
  alter vinh dc = $&drive_h
  tran 1n $&tread 0 2n
  let last  = length(time) - 1
  let limit = v(vdd)[last] / 2

  * The decisions are shell variables, because vectors made in the
  * transient's plot go with it.
  set above_l = 0
  set above_h = 0
  if v(ql_sl)[last] > limit
    set above_l = 1
  end
  if v(qh_sh)[last] > limit
    set above_h = 1
  end
  destroy

  * VCL comparator
  if done_l = 0
    if $above_l = 1
      let hi_l = mid_l
      let have_hi_l = 1
    else
      let lo_l = mid_l
      let have_lo_l = 1
    end
    if have_lo_l = 1 & have_hi_l = 1
      let mid_l = (lo_l + hi_l) / 2
      if hi_l - lo_l < 1.5 * finest
        let done_l = 1
      end
    else
      if have_hi_l = 1
        let mid_l = 2 * hi_l
        if hi_l = 0
          let mid_l = -first
        end
      else
        let mid_l = 2 * lo_l
        if lo_l = 0
          let mid_l = first
        end
      end
      if abs(mid_l) > edge * 1.001
        let done_l = 1
      end
    end
  end

  * VCH comparator
  if done_h = 0
    if $above_h = 1
      let hi_h = mid_h
      let have_hi_h = 1
    else
      let lo_h = mid_h
      let have_lo_h = 1
    end
    if have_lo_h = 1 & have_hi_h = 1
      let mid_h = (lo_h + hi_h) / 2
      if hi_h - lo_h < 1.5 * finest
        let done_h = 1
      end
    else
      if have_hi_h = 1
        let mid_h = 2 * hi_h
        if hi_h = 0
          let mid_h = -first
        end
      else
        let mid_h = 2 * lo_h
        if lo_h = 0
          let mid_h = first
        end
      end
      if abs(mid_h) > edge * 1.001
        let done_h = 1
      end
    end
  end
end

* A side never reached stands at the edge, so that its row says unbracketed.
if have_lo_l = 0
  let lo_l = -edge
end
if have_hi_l = 0
  let hi_l = edge
end
if have_lo_h = 0
  let lo_h = -edge
end
if have_hi_h = 0
  let hi_h = edge
end
let found_l  = vcl + (lo_l + hi_l) / 2
let found_h  = vch + (lo_h + hi_h) / 2
let offset_l = (lo_l + hi_l) / 2 * 1e3
let offset_h = (lo_h + hi_h) / 2 * 1e3
echo search $&count transients
let found = 1
if done_l = 0 | lo_l = -edge | hi_l = edge
  echo threshold l unbracketed
  let found = 0
else
  echo threshold l $&offset_l
end
if done_h = 0 | lo_h = -edge | hi_h = edge
  echo threshold h unbracketed
  let found = 0
else
  echo threshold h $&offset_h
end

* decision time 1 mV past each threshold, and supply, without mismatch
* Both transients end TDECIDE after the second strobe, so a decision that
* is not held by the time the search reads it fails the run. Without both
* thresholds there is nothing to time, and the rows above fail the run.
echo sample $&mismatch
if mismatch = 0 & found = 1
option trtol=7
let over_rise  = 1m
let over_fall  = -1m
let away_rise  = -51m
let away_fall  = 51m
foreach sense rise fall
  let drive_l = found_l + over_{$sense}
  let drive_h = found_h + over_{$sense}
  let away    = away_{$sense}
  alter vinl dc = $&drive_l
  alter vinh dc = $&drive_h
  alter vpre dc = $&away
  tran 1n $&tlong 0 2n

  let last  = length(time) - 1
  let limit = v(vdd)[last] / 2
  meas tran delay_l_s trig v(stb) val=$&limit rise=1 td=150n targ v(ql_sl) val=$&limit $sense=last
  meas tran delay_h_s trig v(stb) val=$&limit rise=1 td=150n targ v(qh_sh) val=$&limit $sense=last
  let delay_l_ns = delay_l_s * 1e9
  let delay_h_ns = delay_h_s * 1e9
  let end_l = v(ql_sl)[last] / v(vdd)[last]
  let end_h = v(qh_sh)[last] / v(vdd)[last]
  echo decision l $sense $&delay_l_ns $&end_l
  echo decision h $sense $&delay_h_ns $&end_h

  meas tran supply_a avg i(vsupp) from=0 to=$&period
  let supply_ua = supply_a * 1e6
  echo current $sense $&supply_ua
  destroy
end
end
.endc

.end
