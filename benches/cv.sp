C-V sweep of the moscap_nvt, moscap_lvt and moscap_stack_nvt arrays
* ----------------------------------------------------------------------------
* cv.sp
* C-V sweep of the split MOS-capacitor arrays
* ----------------------------------------------------------------------------
*
* Every group has its own instance, so one AC run at each S/D level gives
* C1a, C1b and C2 of every array. The AC source of a group sits between
* the shared S/D level and that group's S/D net, and its charge returns
* through 0 V ammeters in both gate lines, which are summed because T1
* and X are joined in the amplify phase. The gates come from fixed
* references and never from the corner's supply.

* ----------------------------------------------------------------------------
* References
* ----------------------------------------------------------------------------

vg13     g13  0    dc 1.30
vg18     g18  0    dc 1.80
vsd      sd   0    dc 0.60

* ----------------------------------------------------------------------------
* nfet_03v3_nvt array, gates at 1.30 V
* ----------------------------------------------------------------------------

xn_a     tn_a un_a  an_a sd   sd   0  moscap_nvt
van_a    an_a sd   dc 0 ac 1
vmn_a    tn_a g13  dc 0
vun_a    un_a g13  dc 0

xn_b     tn_b un_b  sd   bn_b sd   0  moscap_nvt
vbn_b    bn_b sd   dc 0 ac 1
vmn_b    tn_b g13  dc 0
vun_b    un_b g13  dc 0

xn_f     un_f xn_f sd   sd   fn_f 0  moscap_nvt
vfn_f    fn_f sd   dc 0 ac 1
vmn_f    xn_f g13  dc 0
vun_f    un_f g13  dc 0

* ----------------------------------------------------------------------------
* nfet_01v8_lvt array, gates at 1.30 V
* ----------------------------------------------------------------------------

xl_a     tl_a ul_a  al_a sd   sd   0  moscap_lvt
val_a    al_a sd   dc 0 ac 1
vml_a    tl_a g13  dc 0
vul_a    ul_a g13  dc 0

xl_b     tl_b ul_b  sd   bl_b sd   0  moscap_lvt
vbl_b    bl_b sd   dc 0 ac 1
vml_b    tl_b g13  dc 0
vul_b    ul_b g13  dc 0

xl_f     ul_f xl_f sd   sd   fl_f 0  moscap_lvt
vfl_f    fl_f sd   dc 0 ac 1
vml_f    xl_f g13  dc 0
vul_f    ul_f g13  dc 0

* ----------------------------------------------------------------------------
* nfet_01v8_lvt array, gates at 1.80 V
* ----------------------------------------------------------------------------

xi_a     ti_a ui_a  ai_a sd   sd   0  moscap_lvt
vai_a    ai_a sd   dc 0 ac 1
vmi_a    ti_a g18  dc 0
vui_a    ui_a g18  dc 0

xi_b     ti_b ui_b  sd   bi_b sd   0  moscap_lvt
vbi_b    bi_b sd   dc 0 ac 1
vmi_b    ti_b g18  dc 0
vui_b    ui_b g18  dc 0

xi_f     ui_f xi_f sd   sd   fi_f 0  moscap_lvt
vfi_f    fi_f sd   dc 0 ac 1
vmi_f    xi_f g18  dc 0
vui_f    ui_f g18  dc 0

* ----------------------------------------------------------------------------
* nfet_03v3_nvt array with stacked MiM units, gates at 1.30 V
* ----------------------------------------------------------------------------

xs_a     ts_a us_a  as_a sd   sd   0  moscap_stack_nvt
vas_a    as_a sd   dc 0 ac 1
vms_a    ts_a g13  dc 0
vus_a    us_a g13  dc 0

xs_b     ts_b us_b  sd   bs_b sd   0  moscap_stack_nvt
vbs_b    bs_b sd   dc 0 ac 1
vms_b    ts_b g13  dc 0
vus_b    us_b g13  dc 0

xs_f     us_f xs_f sd   sd   fs_f 0  moscap_stack_nvt
vfs_f    fs_f sd   dc 0 ac 1
vms_f    xs_f g13  dc 0
vus_f    us_f g13  dc 0

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------

.control
set num_threads=1

* The rows are echoed without an equals sign, so signoff does not read
* them as figures. cv_post.py reads them from the log.
foreach vp 0.30 0.35 0.40 0.45 0.50 0.55 0.60 0.65 0.70 0.75 0.80 0.85 0.90
  alter vsd dc = $vp
  ac lin 1 1meg 1meg

  let scale = 1e15 / (2 * pi * 1e6)
  let c1a_n = imag(i(vmn_a) + i(vun_a)) * scale
  let c1b_n = imag(i(vmn_b) + i(vun_b)) * scale
  let c2_n  = imag(i(vmn_f) + i(vun_f)) * scale
  let c1a_l = imag(i(vml_a) + i(vul_a)) * scale
  let c1b_l = imag(i(vml_b) + i(vul_b)) * scale
  let c2_l  = imag(i(vml_f) + i(vul_f)) * scale
  let c1a_i = imag(i(vmi_a) + i(vui_a)) * scale
  let c1b_i = imag(i(vmi_b) + i(vui_b)) * scale
  let c2_i  = imag(i(vmi_f) + i(vui_f)) * scale
  let c1a_s = imag(i(vms_a) + i(vus_a)) * scale
  let c1b_s = imag(i(vms_b) + i(vus_b)) * scale
  let c2_s  = imag(i(vms_f) + i(vus_f)) * scale

  echo cvpoint nvt     $vp $&c1a_n $&c1b_n $&c2_n
  echo cvpoint lvt     $vp $&c1a_l $&c1b_l $&c2_l
  echo cvpoint lvt_inv $vp $&c1a_i $&c1b_i $&c2_i
  echo cvpoint stack   $vp $&c1a_s $&c1b_s $&c2_s
  destroy all
end
.endc

.end
