* ebufn_4 output Z ramped from outside with A and TE_B high, charge over swing from .meas, for the capacitance test
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option reltol=1e-4 abstol=1e-15 gmin=1e-17 itl1=1000 itl2=1000 method=trap
.temp 25

vdd vdd 0 1.8
vz z 0 pwl(0 0 1n 0 1.1n 1.8 4n 1.8 4.1n 0)
xdut vdd vdd 0 0 vdd vdd z sky130_fd_sc_hd__ebufn_4

.tran 1p 8n 0 1p
.meas tran q_rise integ i(vz) from=0.5n to=3.9n
.meas tran q_fall integ i(vz) from=3.9n to=8n
.end
