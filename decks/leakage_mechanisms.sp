* opgate leakage mechanisms of {cell} at {corner}, options {options}
{models}{netlist}
.option {options}
.temp {temp}

vrail rail 0 {vdd}
{instances}
{saves}
.control
op
.endc
.end
