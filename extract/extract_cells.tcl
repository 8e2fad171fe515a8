# URCHIN_CELL=CELL URCHIN_OUT=FOLDER magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc extract_cells.tcl

proc extract_cell {} {
    global PDK_ROOT

    foreach name {URCHIN_CELL URCHIN_OUT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set cell $::env(URCHIN_CELL)
    set out [file normalize $::env(URCHIN_OUT)]
    set layout [file join $PDK_ROOT [tech name] libs.ref sky130_fd_sc_hd mag $cell.mag]

    # magic creates an empty cell for a missing name and extracts it without complaint
    if {![file isfile $layout]} {
        error "no layout $layout"
    }
    if {![file isdirectory $out]} {
        error "no folder $out"
    }

    # keep the .ext files here, because by default they go beside the kit's .mag
    extract path [pwd]
    load $layout
    extract all
    if {![file isfile [file join [pwd] $cell.ext]]} {
        error "extraction wrote no $cell.ext"
    }

    # the default extract style stays, but ext2spice's default threshold (2 fF) drops every capacitor of these cells
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o [file join $out $cell.spice]
    if {![file isfile [file join $out $cell.spice]]} {
        error "ext2spice wrote no $cell.spice"
    }
}

# an uncaught error leaves magic at its prompt and exits 0 at the end of input
if {[catch extract_cell message]} {
    puts stderr "extract_cells.tcl: $message"
    exit 1
}
quit -noprompt
