* opgate r1 of {top} behind {device} at {corner}, vector {vector}, options {options}
{models}{netlist}
.option {options}
.option klu
.option noopiter
.temp {temp}

* header switch: source and bulk on the true supply, drain on the virtual rail, gate on SLEEP
vdd vdd 0 {vdd}
vsleep sleep 0 0
.param wsw={width}
xsw rail sleep vdd vdd {device} w={{wsw}} l={length}

* Gmin stepping starts with 1e-3 S on every node, which pulls a rail held only by the switch
* down to where the cells' nodes no longer converge. The clamp holds the rail up to {knee} V
* meanwhile, {clamp} S below a 1 mV quadratic knee so that its slope has no step. Above its
* knee it carries no current and adds no conductance, and the answer is refused unless it lies
* above the knee.
bclamp vdd rail i = {clamp} * (({knee} - v(rail)) > 1e-3 ? ({knee} - v(rail)) - 0.5e-3 : (({knee} - v(rail)) > 0 ? ({knee} - v(rail))*({knee} - v(rail))/2e-3 : 0))
vgnd vss 0 0
{instances}
.save v(rail)

.control
{points}
.endc
.end
