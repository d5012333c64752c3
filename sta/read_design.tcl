# Reads a Liberty and a mapped Verilog and links the top, for sta/link.tcl and sta/path.tcl.
# The sourcing script defines fail.

# OpenSTA links an unknown cell as a black box with only a warning, so every message written
# while reading and linking is kept, and any warning or error line fails.
proc read_design {liberty netlist top} {
    set log [file join /tmp read_design.[pid].log]
    log_begin $log
    set status [catch {
        read_liberty $liberty
        read_verilog $netlist
        link_design $top
    } message]
    log_end

    set handle [open $log r]
    set lines [split [read $handle] "\n"]
    close $handle
    file delete -force $log

    if {$status} {
        fail "reading or linking $top failed: $message"
    }
    set complaints {}
    foreach line $lines {
        if {[regexp -nocase {^\s*(warning|error)\M} $line]} {
            lappend complaints $line
        }
    }
    if {[llength $complaints] > 0} {
        fail "warning or error lines while linking $top: [llength $complaints]\n[join $complaints \n]"
    }
}
