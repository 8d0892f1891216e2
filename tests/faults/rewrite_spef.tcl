#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# rewrite_spef.tcl   one route's SPEF written again by the current writer
# ------------------------------------------------------------------------
# signoff's pF fault runs this after its patch. route reads back every SPEF it writes and
# would refuse a file a thousand times off, so the writer is called here without that
# read-back, to show what the correlate rows make of such a file.

set home [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $home src]
package require wuxcor

if {[llength $argv] != 3} {
    puts stderr "usage: rewrite_spef.tcl CORNER LENGTH SPACING"
    exit 1
}
lassign $argv corner length spacing
set name [wuxcor::route::route_name $length $spacing]
set macro $wuxcor::bench::default_macro

set extraction [wuxcor::spef::read_extraction [file join $home build wuxcor $corner route $name $wuxcor::route::cell.ext]]
set tech [wuxcor::route::tech_rules met2 [wuxcor::route::style_of $corner] $wuxcor::route::drc_style]
set connections [wuxcor::route::connections [file join $home build bench $corner launch_path.v] \
    [list [file join $home lib hd tt.lib] [file join $home lib pins ${macro}_tt.lib]] $wuxcor::route::nets]
set network [wuxcor::route::network $extraction $length $spacing $tech $connections]
foreach net $wuxcor::route::nets {
    set path [wuxcor::spef::write [file join $home build routes $corner $name $net.spef] $network $net \
                  $wuxcor::route::design]
    puts "rewrote $path"
}
