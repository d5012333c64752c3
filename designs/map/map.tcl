# Rule-based mapping onto the cells of one Liberty, run as `yosys -c designs/map/map.tcl`

# abc hangs with a long TMPDIR when TERM is unset or dumb
set env(TMPDIR) /tmp

proc fail {message} {
    if {[info exists ::work]} {
        file delete -force $::work
    }
    puts stderr "map: $message"
    flush stderr
    exit 1
}

proc run {args} {
    if {[catch {yosys {*}$args} result]} {
        fail "yosys $args: $result"
    }
}

# inputs
foreach name {LIBERTY DESIGN TOP OUT_V OUT_JSON} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "environment variable $name is not set"
    }
}
set liberty $env(LIBERTY)
set design $env(DESIGN)
set top $env(TOP)
set out_v $env(OUT_V)
set out_json $env(OUT_JSON)
foreach path [list $liberty $design] {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
}
file delete -force $out_v $out_json
file mkdir [file dirname $out_v] [file dirname $out_json]

set rules_dir [file dirname [file normalize [info script]]]
set prefix sky130_fd_sc_hd__

# Rules are applied in this order, so the first present cell that builds a
# gate takes it (see README.md).
set preference {xnor2_1 a2111oi_1 mux2i_2 nor3b_4 fa_1}
set builds [dict create \
    xnor2_1   {XNOR} \
    a2111oi_1 {NAND NOR AOI3} \
    mux2i_2   {NAND NOR ANDNOT ORNOT NMUX} \
    nor3b_4   {NOR ANDNOT} \
    fa_1      {AND OR XOR XNOR}]

# cells of the Liberty
set handle [open $liberty r]
set text [read $handle]
close $handle
set library_cells {}
foreach {match name} [regexp -all -inline -line {^\s*cell\s*\(\s*"?([^"\s()]+)"?\s*\)} $text] {
    lappend library_cells $name
}
unset text
if {[llength $library_cells] == 0} {
    fail "no cell groups found in $liberty"
}

set cells {}
foreach cell $preference {
    if {[lsearch -exact $library_cells $prefix$cell] >= 0} {
        lappend cells $cell
    }
}
if {[llength $cells] == 0} {
    fail "$liberty has none of the cells with rules ([join $preference {, }])"
}
puts "map: cells with rules in $liberty: [join $cells {, }]"

# Every rule cell builds NOT, which abc -g always adds. The gate set must also
# hold a gate that is not affine (not NOT, XOR or XNOR), or abc cannot build AND.
set gates {}
foreach cell $cells {
    foreach gate [dict get $builds $cell] {
        if {[lsearch -exact $gates $gate] < 0} {
            lappend gates $gate
        }
    }
}
set nonaffine 0
foreach gate $gates {
    if {[lsearch -exact {XOR XNOR} $gate] < 0} {
        set nonaffine 1
    }
}
if {!$nonaffine} {
    fail "cells [join $cells {, }] build only NOT, [join $gates {, }], so no gate type for AND has a rule (that needs fa_1, mux2i_2, a2111oi_1 or nor3b_4)"
}
puts "map: abc gate types: NOT [join $gates { }]"

# generic gates
run read_verilog $design
run hierarchy -check -top $top
run synth -flatten -noabc -top $top
run read_liberty -lib $liberty

# adders onto fa_1
if {[lsearch -exact $cells fa_1] >= 0} {
    run extract_fa
    run techmap -map [file join $rules_dir rules_fa_1.v] t:\$fa
}

# gates onto cells
run abc -g [join $gates ,]
run opt_clean
foreach cell $cells {
    run techmap -map [file join $rules_dir rules_$cell.v]
}
run opt_clean
run hierarchy -top $top

# only cells of the Liberty
set work [file join /tmp map.[pid]]
file mkdir $work
run tee -q -o [file join $work stat.json] stat -json $top
set handle [open [file join $work stat.json] r]
set stat [read $handle]
close $handle
if {![regexp {"num_cells_by_type":\s*\{([^\}]*)\}} $stat match counts]} {
    fail "no cell counts in stat output"
}
set total 0
set foreign {}
set census {}
foreach {match type count} [regexp -all -inline {"([^"]+)":\s*([0-9]+)} $counts] {
    set name [string trimleft $type \\]
    incr total $count
    lappend census "$name $count"
    if {[lsearch -exact $library_cells $name] < 0} {
        lappend foreign "$name ($count)"
    }
}
if {[llength $foreign] > 0} {
    fail "cells left that are not in the Liberty (gate types without a rule for the present cells): [join $foreign {, }]"
}
if {$total == 0} {
    fail "$top has no cells after mapping"
}

set mapped_v [file join $work mapped.v]
set mapped_json [file join $work mapped.json]
# public instance names, so that the JSON and the Verilog name each instance alike (OpenSTA reads the Verilog)
run rename -enumerate -pattern g% t:*
run write_verilog -noattr $mapped_v

# ties as 1'b0 and 1'b1
set handle [open $mapped_v r]
set netlist [read $handle]
close $handle
set handle [open $mapped_v w]
puts -nonewline $handle [regsub -all {\m1'h([01])\M} $netlist {1'b\1}]
close $handle

# the top only, not the Liberty's blackbox modules
run select $top
run write_json -selected $mapped_json
run select -clear

# equivalence with the unmapped design, cell functions from the Liberty
run design -reset
run read_verilog $design
run hierarchy -check -top $top
run proc
run flatten
run rename $top gold
run read_verilog $mapped_v
run rename $top gate
run read_liberty -ignore_miss_func $liberty

# A cell without a function stops hierarchy outright, so look for one first.
run tee -q -o [file join $work modules.txt] ls
set handle [open [file join $work modules.txt] r]
set modules [regexp -all -inline {\S+} [read $handle]]
close $handle
set missing {}
foreach entry $census {
    set cell [lindex $entry 0]
    if {[lsearch -exact $modules $cell] < 0} {
        lappend missing $cell
    }
}
if {[llength $missing] > 0} {
    fail "$liberty gives no function for [join $missing {, }]"
}
run miter -equiv -flatten -make_assert -make_outputs gold gate miter
run hierarchy -check -top miter

# sat -verify ends yosys outright on a failed proof, so the proof is run
# without it and its log is read instead
set proof [file join $work proof.log]
run tee -q -o $proof sat -prove-asserts -show-inputs -show-outputs miter
set handle [open $proof r]
set result [read $handle]
close $handle
if {![regexp {SAT proof finished - no model found: SUCCESS!} $result]} {
    set detail [lsearch -all -inline -regexp [split $result "\n"] {^\s+\\(in|gold|gate)_}]
    fail "mapped $top is not equivalent to $design:\n[join $detail \n]"
}
puts "map: equivalence of $top with its mapped netlist holds"

file rename -force $mapped_v $out_v
file rename -force $mapped_json $out_json
file delete -force $work

puts "map: $top mapped to $total cells: [join $census {, }]"
