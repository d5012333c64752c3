* fa_1 with A=B=CIN=1 on one rail source at an off-grid voltage, for the fit test
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option reltol=1e-4 abstol=1e-15 gmin=1e-17 itl1=1000 itl2=1000 method=trap
.temp 25

* VPWR, VPB and the three inputs all on the rail
vrail vv 0 1.2345
xdut vv vv vv 0 0 vv vv cout sum sky130_fd_sc_hd__fa_1

.control
op
print -i(vrail)
.endc
.end
