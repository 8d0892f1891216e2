# ------------------------------------------------------------------------
# pkgIndex.tcl   package index for wuxcor
# ------------------------------------------------------------------------

package ifneeded wuxcor 0.1 [list source [file join $dir main.tcl]]
