* mux2i_2 A0&A1&S leakage, models: ngspice
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option reltol=1e-4 abstol=1e-15 gmin=1e-17 itl1=1000 itl2=1000 method=trap
.temp 25
vrail rail 0 1.8
vp rail p 0
vb rail b 0
x0 p p p 0 0 b p y sky130_fd_sc_hd__mux2i_2
.control
op
print i(vp) i(vb)
let total = i(vp) + i(vb)
print total
.endc
.end
