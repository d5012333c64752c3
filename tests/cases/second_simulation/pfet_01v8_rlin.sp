* pfet_01v8 W=4 L=0.15 held on, its drain swept by a source to ground, for the Rlin test
* the lines of the tt section of the combined library, without .lib
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_fet_tt.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_res_nom.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_global.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_fet.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_bjt.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_diodes.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_resistors.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/continuous/models_capacitors.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/corners/tt.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/corners/tt/specialized_cells.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_typical__cap_typical.spice
.include @PDK_ROOT@/sky130A/libs.tech/combined/rescap/res_typical__cap_typical__lin.spice
.option reltol=1e-4 abstol=1e-15 gmin=1e-17 itl1=1000 itl2=1000 method=trap
.temp 25

vs s 0 1.8
vd d 0 1.8
xsw d 0 s s sky130_fd_pr__pfet_01v8 w=4 l=0.15

* drain from 0.18 V below the source up to the source; vd takes the drain current in at its + node
.control
dc vd 1.62 1.8 0.018
let vsd = 1.8 - v(d)
let isd = i(vd)
let rlin = mean(vsd * vsd) / mean(vsd * isd)
print rlin
.endc
.end
