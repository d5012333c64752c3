* opgate pin capacitance of {cell} at {corner}, options {options}
{models}{netlist}
.option {options}
.temp {temp}

vrail rail 0 {vdd}
{instances}
.save {saves}

.control
tran {step} {stop} 0 {step}
.endc
.end
