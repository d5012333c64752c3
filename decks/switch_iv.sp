* opgate switch IV of {device} at {corner}, options {options}
{models}
.option {options}
.temp {temp}

* source and bulk on the true supply, drain on the virtual rail, gate on SLEEP
.param wsw={width}
vtrue vdd 0 {vdd}
vsd vdd vv 0
vsleep sleep 0 0
xsw vv sleep vdd vdd {device} w={{wsw}} l={length}
.save i(vsd) v(sleep)

.control
{sweeps}
.endc
.end
