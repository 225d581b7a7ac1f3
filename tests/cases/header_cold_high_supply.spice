.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include /kit/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include /kit/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include /kit/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include /kit/sky130A/libs.tech/combined/continuous/models_global.spice
.include /kit/sky130A/libs.tech/combined/continuous/models_fet.spice
.include /kit/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include /kit/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include /kit/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include /kit/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include /kit/sky130A/libs.tech/combined/corners/ss.spice
.include /kit/sky130A/libs.tech/combined/corners/ss/specialized_cells.spice
.include /kit/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include /kit/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.temp 0
.param vdd=1.9
.param vddp=1.9
.param vddp=1.9
.param guess=1
