# One timed path of a mapped netlist, both edges, run as `sta -no_init -no_splash -exit sta/path.tcl`.
# Environment: LIBERTY, NETLIST (mapped Verilog), TOP, PAIR (the file opgate bench paths writes).
# Prints "opgate path edge first", its report_checks, then the same for the edge back ("second").

proc fail {message} {
    puts stderr "path: $message"
    flush stderr
    exit 1
}

foreach name {LIBERTY NETLIST TOP PAIR} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "environment variable $name is not set"
    }
}
foreach path [list $env(LIBERTY) $env(NETLIST) $env(PAIR)] {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
}

# pair file: slew NS, load PF, from PORT rise|fall, through PIN rise|fall (in path order),
# to PORT, case port|pin NAME 0|1
set slew ""
set load ""
set from ""
set through {}
set to ""
set cases {}
set handle [open $env(PAIR) r]
set number 0
foreach line [split [read $handle] "\n"] {
    incr number
    if {[regexp {^\s*(#|$)} $line]} {
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    switch -- [lindex $words 0] {
        slew    { set slew [lindex $words 1] }
        load    { set load [lindex $words 1] }
        from    { set from [lrange $words 1 2] }
        through { lappend through [lrange $words 1 2] }
        to      { set to [lindex $words 1] }
        case    { lappend cases [lrange $words 1 3] }
        default { fail "$env(PAIR) line $number: unknown line '$line'" }
    }
}
close $handle
if {$slew eq "" || $load eq "" || $from eq "" || $to eq "" || [llength $through] == 0} {
    fail "$env(PAIR) lacks slew, load, from, through or to"
}

# read and link; any warning fails, as an unknown cell would link as a black box
source [file join [file dirname [file normalize [info script]]] read_design.tcl]
read_design $env(LIBERTY) $env(NETLIST) $env(TOP)

# every name of the pair file must be one port or pin of the linked netlist
proc one {kind name} {
    if {$kind eq "port"} {
        set found [get_ports -quiet $name]
    } else {
        set found [get_pins -quiet $name]
    }
    if {[llength $found] != 1} {
        fail "$::env(TOP) has no $kind $name, so the mapped JSON and Verilog do not match"
    }
    return $found
}

set_cmd_units -time ns -capacitance pF
foreach entry $cases {
    lassign $entry kind name value
    set_case_analysis $value [one $kind $name]
}
set_input_transition $slew [one port [lindex $from 0]]
set_load $load [one port $to]
foreach step $through {
    one pin [lindex $step 0]
}

proc flip {sense} {
    return [expr {$sense eq "rise" ? "fall" : "rise"}]
}

foreach edge {first second} {
    set sense [lindex $from 1]
    if {$edge eq "second"} {
        set sense [flip $sense]
    }
    set command [list report_checks -unconstrained -${sense}_from [get_ports [lindex $from 0]]]
    foreach step $through {
        lassign $step pin sense
        if {$edge eq "second"} {
            set sense [flip $sense]
        }
        lappend command -${sense}_through [get_pins $pin]
    }
    lappend command -to [get_ports $to] -format full -fields {slew cap input_pins} -digits 5
    puts "opgate path edge $edge"
    if {[catch {{*}$command} message]} {
        fail "report_checks of the $edge edge: $message"
    }
}
puts "opgate path end"
