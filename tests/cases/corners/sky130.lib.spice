* ----------------------------------------------------------------------------
* sky130.lib.spice
* Small stand-in of the kit's combined library
* ----------------------------------------------------------------------------
*
* Sections tt, ss and ff in the kit's shape, with fewer model files.

.lib tt
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_fet.spice
.include corners/tt.spice
.include rescap/res_typical__cap_typical.spice
.include rescap/res_typical__cap_typical__lin.spice
.endl tt

.lib ss
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include continuous/parameters_fet_ss.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_fet.spice
.include corners/ss.spice
.include rescap/res_typical__cap_typical.spice
.include rescap/res_typical__cap_typical__lin.spice
.endl ss

.lib ff
.param MC_MM_SWITCH=0
.param mismatch_factor=1
.include continuous/parameters_fet_ff.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_fet.spice
.include corners/ff.spice
.include rescap/res_typical__cap_typical.spice
.include rescap/res_typical__cap_typical__lin.spice
.endl ff
