# ------------------------------------------------------------------------
# route_ext2spice.tcl   lumped SPICE of a saved pair, for route.test
# ------------------------------------------------------------------------

# Run in a folder holding the pair's .mag; writes lumped.spice there.
proc lumped_extract {} {
    foreach key {WUXCOR_CELL WUXCOR_STYLE} {
        if {![info exists ::env($key)] || $::env($key) eq ""} {
            error "$key is not set"
        }
    }
    load $::env(WUXCOR_CELL) -silent
    extract style $::env(WUXCOR_STYLE)
    extract all
    ext2spice cthresh 0
    ext2spice -o lumped.spice
}

if {[catch lumped_extract message]} {
    puts "lumped error: $message"
    exit 1
}
puts "lumped done"
quit -noprompt
