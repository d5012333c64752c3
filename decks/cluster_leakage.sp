* opgate direct leakage of {top} at {corner}, vector {vector}, options {options}
{models}.include {netlist}
.option {options}
* KLU runs the 120-cell cluster three to four times faster than the default sparse solver.
.option klu
.temp {temp}

* No node sets: ngspice zeroes the row of each node set by searching every node of
* the matrix, which made each Newton iteration of mult8 10 to 30 times dearer.
vrail rail 0 {vdd}
* Every ground pin and low tie returns through vgnd, which reads the leakage: the
* rail-side current carries pA of rounding from the pfets' body resistors at the rail.
vgnd vss 0 0
{instances}
{saves}

.control
{points}
.endc
.end
