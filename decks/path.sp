* opgate timed path {pair} of {top} at {corner}: {toggle} to {output} from {vector}, options {options}
{models}{netlist}
.option {options}
.option chgtol={chgtol}
.option klu
.temp {temp}

* a fixed rail and no switch; the toggling input from vin, every other input tied to rail or vss at its first-vector level
vrail rail 0 {vdd}
vgnd vss 0 0
{sources}
{instances}
cload {output_node} 0 {load}
{saves}

* each edge from the operating point of its starting vector, as the NLDM decks run them
.control
tran {step} {stop} 0 {step}
alter @vin[pwl] = [ {back_points} ]
tran {step} {stop} 0 {step}
.endc
.end
