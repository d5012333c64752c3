* opgate direct leakage of {top} at {corner}, vector {vector}, options {options}
{models}{netlist}
.option {options}
* KLU: with node sets, a Newton iteration of the cluster took 0.12 to 0.29 s, against about 1.1 s with Sparse 1.3.
.option klu
* Straight to gmin stepping: a cold Newton that fails spends its whole itl1 first, and over
* one vector's 44 points this took less than half the time for the same currents.
.option noopiter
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
