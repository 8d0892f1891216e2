# ------------------------------------------------------------------------
# pair.tcl   parallel wire pairs drawn and extracted in Magic
# ------------------------------------------------------------------------

proc pair_setting {name} {
    set key WUXCOR_[string toupper $name]
    if {![info exists ::env($key)] || $::env($key) eq ""} {
        error "$key is not set"
    }
    return $::env($key)
}

# One pair per folder
proc pair_draw {folder length spacing} {
    set cell   [pair_setting cell]
    set layer  [pair_setting layer]
    set width  [pair_setting width]
    set nets   [pair_setting nets]
    cd $folder
    load $cell -silent
    select top cell
    erase *

    # wires, first net at the bottom
    set bottom 0
    foreach net $nets {
        set top [format %.4f [expr {$bottom + $width}]]
        box 0um ${bottom}um ${length}um ${top}um
        paint $layer
        box 0um ${bottom}um 0um ${top}um
        label ${net}_in c $layer
        box ${length}um ${bottom}um ${length}um ${top}um
        label ${net}_out c $layer
        set bottom [format %.4f [expr {$top + $spacing}]]
    }
    save $cell
    extract all

    select top cell
    drc check
    drc catchup
    puts "pair $folder drc errors = [drc list count total]"

    # Magic knows a cell by name only, so the next folder's pair needs this one gone
    load pair_scratch -silent
    cellname delete $cell
    puts "pair $folder done"
}

proc pair_all {} {
    set nets [pair_setting nets]
    if {[llength $nets] != 2} {
        error "WUXCOR_NETS must name two nets, got '$nets'"
    }
    units microns
    snap internal
    drc off
    extract style [pair_setting style]
    drc style [pair_setting drc_style]
    foreach {folder length spacing} [pair_setting routes] {
        if {[catch {pair_draw $folder $length $spacing} message]} {
            error "$folder: $message"
        }
    }
}

if {[catch pair_all message]} {
    puts "pair error: $message"
    exit 1
}
quit -noprompt
