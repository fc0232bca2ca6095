* Sections of the kit's combined library in its layout, with fewer model files
.lib tt
.param mc_mm_switch=0
.include continuous/parameters_fet_tt.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_fet.spice
.include rescap/res_typical__cap_typical.spice
.include rescap/res_typical__cap_typical__lin.spice
.endl tt

.lib ss
.param mc_mm_switch=0
.include continuous/parameters_fet_ss.spice
.include continuous/parameters_res_nom.spice
.include continuous/parameters_cap_nom.spice
.include continuous/models_fet.spice
.include rescap/res_typical__cap_typical.spice
.include rescap/res_typical__cap_typical__lin.spice
.endl ss

.lib ff
.param mc_mm_switch=0
.include continuous/parameters_fet_ff.spice
.include continuous/models_fet.spice
.endl ff
