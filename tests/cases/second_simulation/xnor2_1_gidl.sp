* xnor2_1 with A and B high, GIDL of the pfets whose low terminal faces VPB, for the mechanism test
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option reltol=1e-4 abstol=1e-15 gmin=1e-17 itl1=1000 itl2=1000 method=trap
.temp 25

vrail rail 0 1.8
vp rail p 0
vb rail b 0
x0 p p 0 0 b p y sky130_fd_sc_hd__xnor2_1

.control
op
let vpwr_current = i(vp)
let rail_current = i(vp) + i(vb)
* GIDL at every pfet terminal that is not on the rail: X0 source, X1 both, X2 drain, X6 source, X7 drain
let gidl_current = @m.x0.x0.msky130_fd_pr__pfet_01v8_hvt[igisl] + @m.x0.x1.msky130_fd_pr__pfet_01v8_hvt[igidl] + @m.x0.x1.msky130_fd_pr__pfet_01v8_hvt[igisl] + @m.x0.x2.msky130_fd_pr__pfet_01v8_hvt[igidl] + @m.x0.x6.msky130_fd_pr__pfet_01v8_hvt[igisl] + @m.x0.x7.msky130_fd_pr__pfet_01v8_hvt[igidl]
print vpwr_current rail_current gidl_current
.endc
.end
