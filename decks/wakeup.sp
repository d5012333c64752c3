* opgate wakeup of {top} behind {device} W={width} at {corner}, vector {vector}, options {options}
{models}{netlist}
.option {options}
.option klu
.temp {temp}

* Every node starts at 0 V (uic). SLEEP holds the switch off, then falls to 0 V at 1 ns.
vdd vdd 0 {vdd}
vsleep sleep 0 pwl(0 {vdd} {edge_start} {vdd} {edge_end} 0)
xsw rail sleep vdd vdd {device} w={width} l={length}
vgnd vss 0 0
{instances}
.save v(rail) v(sleep) i(vdd)

.control
stop when v(rail) > {settled}
tran {step} {stop} 0 {step} uic
.endc
.end
