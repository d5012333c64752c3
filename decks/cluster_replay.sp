* opgate replay of {top} at {corner}, vector {vector}: each instance alone, pins held at the cluster's voltages, options {options}
{models}{netlist}
.option {options}
.option klu
.temp {temp}

* One source per pin that is not at ground, so each instance is its own block of the matrix
* and its pin currents carry no rounding from the other 119.
{instances}
{saves}

.control
{points}
.endc
.end
