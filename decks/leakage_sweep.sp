* opgate leakage sweep of {cell} at {corner}, options {options}
{models}{netlist}
.option {options}
.temp {temp}

vrail rail 0 {vdd}
{instances}
.save {saves}

.control
dc vrail 0 {vdd} {step}
{unseen_points}
.endc
.end
