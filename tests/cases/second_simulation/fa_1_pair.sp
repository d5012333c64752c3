* Two chained fa_1 on one rail at 1.275 V with a=1 b=1, for the direct cluster test
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option reltol=1e-4 abstol=1e-15 gmin=1e-17 itl1=1000 itl2=1000 method=trap
.option klu
.temp 25

* x0 adds a[0]=1, b[0]=1 and 0; x1 adds a[1]=0, 1 and the carry n10, its SUM left open
vrail vv 0 1.275
vgnd vss 0 0
x0 vv vv vss vss vss vv vv n10 n11 sky130_fd_sc_hd__fa_1
x1 vss vv n10 vss vss vv vv n12 open sky130_fd_sc_hd__fa_1

.control
op
let rail_current = -i(vrail)
let ground_current = i(vgnd)
print rail_current ground_current
.endc
.end
