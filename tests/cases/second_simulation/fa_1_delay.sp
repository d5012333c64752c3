* fa_1 A to COUT with B high and CIN low, 50% delays and 20% to 80% output times for the NLDM test
.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include @PDK_ROOT@/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option reltol=1e-4 abstol=1e-15 gmin=1e-17 itl1=1000 itl2=1000 method=trap
.temp 25

* A ramps in 88.5549 ps from 50 ps, a 53.1329 ps slew from 20% to 80%. Each instance starts
* from the operating point of its own input level.
vdd vdd 0 1.8
va_rise a_rise 0 pwl(0 0 50p 0 138.55488p 1.8)
va_fall a_fall 0 pwl(0 1.8 50p 1.8 138.55488p 0)
xrise a_rise vdd 0 0 0 vdd vdd cout_rise sum_rise sky130_fd_sc_hd__fa_1
xfall a_fall vdd 0 0 0 vdd vdd cout_fall sum_fall sky130_fd_sc_hd__fa_1

* COUT load, the fourth of build/char/tt/fa_1.timing.json, put in by the test
crise cout_rise 0 @LOAD@
cfall cout_fall 0 @LOAD@

.tran 0.1p 1.5n 0 0.5p
.meas tran delay_rise trig v(a_rise) val=0.9 rise=1 targ v(cout_rise) val=0.9 rise=1
.meas tran delay_fall trig v(a_fall) val=0.9 fall=1 targ v(cout_fall) val=0.9 fall=1
.meas tran transition_rise trig v(cout_rise) val=0.36 rise=1 targ v(cout_rise) val=1.44 rise=1
.meas tran transition_fall trig v(cout_fall) val=1.44 fall=1 targ v(cout_fall) val=0.36 fall=1
.end
