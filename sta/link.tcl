# Link check of a mapped netlist against a Liberty, run as `sta -no_init -exit sta/link.tcl`

proc fail {message} {
    puts stderr "link: $message"
    flush stderr
    exit 1
}

# inputs
foreach name {LIBERTY NETLIST TOP} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "environment variable $name is not set"
    }
}
set liberty $env(LIBERTY)
set netlist $env(NETLIST)
set top $env(TOP)
foreach path [list $liberty $netlist] {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
}

# read and link
source [file join [file dirname [file normalize [info script]]] read_design.tcl]
read_design $liberty $netlist $top

# census
set census [dict create]
set total 0
foreach instance [get_cells -hierarchical *] {
    set cell [get_property $instance liberty_cell]
    if {$cell eq ""} {
        fail "instance [get_full_name $instance] ([get_property $instance ref_name]) has no Liberty cell"
    }
    dict incr census [get_name $cell]
    incr total
}
if {$total == 0} {
    fail "$top links with no cells"
}

set summary {}
foreach cell [lsort [dict keys $census]] {
    lappend summary "$cell [dict get $census $cell]"
}
puts "link: $top linked with $total cells: [join $summary {, }]"
