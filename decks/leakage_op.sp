* opgate leakage replay of {cell} at {corner}, options {options}
{header}
{netlist}

vrail rail 0 {vdd}
{instances}
.save {saves}

.control
op
.endc
.end
