* mux2i_2 with A0=A1=S=0 at Vdd, at gmin 1e-17 and 1e-19, for the gmin figure test
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option reltol=1e-4 abstol=1e-15 gmin=1e-17 itl1=1000 itl2=1000 method=trap
.temp 25

vrail vv 0 1.8
xdut 0 0 0 0 0 vv vv y sky130_fd_sc_hd__mux2i_2

.control
op
print -i(vrail)
option gmin=1e-19
op
print -i(vrail)
.endc
.end
