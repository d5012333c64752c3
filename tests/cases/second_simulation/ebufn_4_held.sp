* ebufn_4 with A low and TE_B high, Z held at ground and at the rail, for the held-state test
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option reltol=1e-4 abstol=1e-15 gmin=1e-17 itl1=1000 itl2=1000 method=trap
.temp 25

* Z at ground
vlow rlow 0 1.8
vzlow zlow 0 0
xlow 0 rlow 0 0 rlow rlow zlow sky130_fd_sc_hd__ebufn_4

* Z at the rail, from a source of its own so that the cell's rail current leaves it out
vhigh rhigh 0 1.8
vzsupply zsupply 0 1.8
vzhigh zsupply zhigh 0
xhigh 0 rhigh 0 0 rhigh rhigh zhigh sky130_fd_sc_hd__ebufn_4

.control
op
let rail_low = -i(vlow)
let z_into_low = -i(vzlow)
let rail_high = -i(vhigh)
let z_into_high = i(vzhigh)
print rail_low z_into_low rail_high z_into_high
.endc
.end
