# Extraction of one kit cell in magic batch mode. The caller copies the kit's .mag into
# OPGATE_EXTRACT_FOLDER and names the cell in OPGATE_EXTRACT_CELL.

proc fail {message} {
    puts "extract.tcl: error: $message"
    exit 1
}

if {![info exists ::env(OPGATE_EXTRACT_CELL)] || ![info exists ::env(OPGATE_EXTRACT_FOLDER)]} {
    fail "OPGATE_EXTRACT_CELL and OPGATE_EXTRACT_FOLDER must be set"
}
set cell $::env(OPGATE_EXTRACT_CELL)
set folder $::env(OPGATE_EXTRACT_FOLDER)
set body [file join $folder $cell.body.spice]

# Work in the build copy only, so a stale .ext beside the kit's .mag is never read.
cd $folder
if {![file exists $cell.mag]} { fail "no $cell.mag in $folder" }

if {[catch {
    load $cell
    select top cell

    # default extract style; switching to "extract no all" plus capacitance and coupling
    # gave coupling capacitance about 100 times too large
    extract path $folder
    extract all

    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist off
    ext2spice scale off
    ext2spice subcircuit off
    ext2spice subcircuit top off
    ext2spice -o $body
} message]} {
    fail $message
}

if {![file exists $body]} { fail "ext2spice wrote no $body" }
puts "extract.tcl: wrote $body"
quit -noprompt
