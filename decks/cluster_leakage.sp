* opgate direct leakage of {top} at {corner}, vector {vector}, options {options}
{models}.include {netlist}
.option {options}
* KLU runs the 120-cell cluster three to four times faster than the default sparse solver.
.option klu
.temp {temp}

vrail rail 0 {vdd}
{instances}
{nodesets}
{saves}

.control
{points}
.endc
.end
