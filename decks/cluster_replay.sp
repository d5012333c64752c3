* opgate replay of {top} at {corner}, vector {vector}: each instance alone, pins held at the cluster's voltages, options {options}
{models}{netlist}
.option {options}
.option klu
.temp {temp}

* One source per pin that is not at ground, so each instance is its own block of the matrix
* and its pin currents carry no rounding from the other 119. Each source is a table of the
* cluster's voltages against vstep, and one DC sweep of vstep visits every point in rising
* rail order. Each point then starts from the one before: a cold op per point took about
* four times the CPU time for the same currents (doc/cluster_direct.md).
{sources}
{instances}
{saves}
vstep step 0 0

.control
dc vstep 1 {steps} 1
.endc
.end
