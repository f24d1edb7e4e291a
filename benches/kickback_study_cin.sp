Input capacitance of comparator_pair candidates at VIN
* ----------------------------------------------------------------------------
* kickback_study_cin.sp
* Input capacitance of comparator candidates at VIN
* ----------------------------------------------------------------------------
*
* The capacitance that the comparators add to the amplifier output between
* strobes, from a 1 MHz AC run at three levels of VIN with STROBE low. The
* cell has an IBIAS port, as in kickback_study.sp. Each row is echoed as
* "cin LEVEL_mV CIN_fF".

.param vcl     = 0.525
.param vch     = 0.675
.param ibcmp   = 1u

vdd      vdd    0      dc {vdd}
vvcl     vcl    0      dc {vcl}
vvch     vch    0      dc {vch}
vstb     stb    0      dc 0
ibc      vdd    ibc    dc {ibcmp}
vin      vin    0      dc 0.6 ac 1
xc       vin    vcl    vch    stb   ql    qh    ibc   vdd   0     comparator_pair

.control
set num_threads=1
foreach level 0.45 0.60 0.75
  alter vin dc = $level
  ac lin 1 1meg 1meg
  let cin_ff = -imag(i(vin)) / (2 * pi * 1e6) * 1e15
  let level_mv = $level * 1e3
  echo cin $&level_mv $&cin_ff
  destroy all
end
.endc

.end
