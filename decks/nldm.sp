* opgate NLDM transients of {cell} at {corner}, input slew {slew} s, options {options}
{models}{netlist}
.option {options}
.option chgtol={chgtol}
.temp {temp}

vrail rail 0 {vdd}
vin in 0 pwl({ramp_points})
{instances}
.save v(in) {saves}

.control
{transients}
.endc
.end
