C-V study of the moscap_nvt and moscap_lvt arrays
* ----------------------------------------------------------------------------
* cv_study.sp
* C-V sweep over gate voltage, S/D level and body tie
* ----------------------------------------------------------------------------
*
* Every group has its own instance, so one AC run at each point gives C1a,
* C1b and C2 of every variant. The AC source of a group sits between the
* shared S/D level and that group's S/D net. T1 and X are joined in the
* amplify phase, so the charge of a group is read in 0 V ammeters on both
* gate lines and summed. The gates come from a fixed source and never from
* the corner's supply. The corner header and the cells are written into the
* run folder, which is the working folder of ngspice.

.include corner.spice
.include cells.spice

* ----------------------------------------------------------------------------
* References
* ----------------------------------------------------------------------------

vgate    gate     0        dc 1.30
vsd      sd       0        dc 0.60

* ----------------------------------------------------------------------------
* nvt_gnd: nfet_03v3_nvt array, body at ground
* ----------------------------------------------------------------------------

xng_a    t_ng_a   x_ng_a   s_ng_a   sd       sd       0  moscap_nvt
vsng_a   s_ng_a   sd       dc 0 ac 1
vtng_a   t_ng_a   gate     dc 0
vxng_a   x_ng_a   gate     dc 0

xng_b    t_ng_b   x_ng_b   sd       s_ng_b   sd       0  moscap_nvt
vsng_b   s_ng_b   sd       dc 0 ac 1
vtng_b   t_ng_b   gate     dc 0
vxng_b   x_ng_b   gate     dc 0

xng_f    t_ng_f   x_ng_f   sd       sd       s_ng_f   0  moscap_nvt
vsng_f   s_ng_f   sd       dc 0 ac 1
vtng_f   t_ng_f   gate     dc 0
vxng_f   x_ng_f   gate     dc 0

* ----------------------------------------------------------------------------
* nvt_tied: nfet_03v3_nvt array, body of each active unit on its S/D
* ----------------------------------------------------------------------------

xnt_a    t_nt_a   x_nt_a   s_nt_a   sd       sd       0  moscap_nvt_tied
vsnt_a   s_nt_a   sd       dc 0 ac 1
vtnt_a   t_nt_a   gate     dc 0
vxnt_a   x_nt_a   gate     dc 0

xnt_b    t_nt_b   x_nt_b   sd       s_nt_b   sd       0  moscap_nvt_tied
vsnt_b   s_nt_b   sd       dc 0 ac 1
vtnt_b   t_nt_b   gate     dc 0
vxnt_b   x_nt_b   gate     dc 0

xnt_f    t_nt_f   x_nt_f   sd       sd       s_nt_f   0  moscap_nvt_tied
vsnt_f   s_nt_f   sd       dc 0 ac 1
vtnt_f   t_nt_f   gate     dc 0
vxnt_f   x_nt_f   gate     dc 0

* ----------------------------------------------------------------------------
* lvt_gnd: nfet_01v8_lvt array, body at ground
* ----------------------------------------------------------------------------

xlg_a    t_lg_a   x_lg_a   s_lg_a   sd       sd       0  moscap_lvt
vslg_a   s_lg_a   sd       dc 0 ac 1
vtlg_a   t_lg_a   gate     dc 0
vxlg_a   x_lg_a   gate     dc 0

xlg_b    t_lg_b   x_lg_b   sd       s_lg_b   sd       0  moscap_lvt
vslg_b   s_lg_b   sd       dc 0 ac 1
vtlg_b   t_lg_b   gate     dc 0
vxlg_b   x_lg_b   gate     dc 0

xlg_f    t_lg_f   x_lg_f   sd       sd       s_lg_f   0  moscap_lvt
vslg_f   s_lg_f   sd       dc 0 ac 1
vtlg_f   t_lg_f   gate     dc 0
vxlg_f   x_lg_f   gate     dc 0

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------

.control
set num_threads=1

* The rows are echoed without an equals sign, so that no reader takes them
* as figures. coomcap.study.cvstudy reads them from the log.
foreach vx 1.20 1.25 1.30 1.35
  alter vgate dc = $vx
  foreach vp 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90
    alter vsd dc = $vp
    ac lin 1 1meg 1meg

    let scale  = 1e15 / (2 * pi * 1e6)
    let c1a_ng = imag(i(vtng_a) + i(vxng_a)) * scale
    let c1b_ng = imag(i(vtng_b) + i(vxng_b)) * scale
    let c2_ng  = imag(i(vtng_f) + i(vxng_f)) * scale
    let c1a_nt = imag(i(vtnt_a) + i(vxnt_a)) * scale
    let c1b_nt = imag(i(vtnt_b) + i(vxnt_b)) * scale
    let c2_nt  = imag(i(vtnt_f) + i(vxnt_f)) * scale
    let c1a_lg = imag(i(vtlg_a) + i(vxlg_a)) * scale
    let c1b_lg = imag(i(vtlg_b) + i(vxlg_b)) * scale
    let c2_lg  = imag(i(vtlg_f) + i(vxlg_f)) * scale

    echo cvpoint nvt_gnd_$vx  $vp $&c1a_ng $&c1b_ng $&c2_ng
    echo cvpoint nvt_tied_$vx $vp $&c1a_nt $&c1b_nt $&c2_nt
    echo cvpoint lvt_gnd_$vx  $vp $&c1a_lg $&c1b_lg $&c2_lg
    destroy all
  end
end
.endc

.end
