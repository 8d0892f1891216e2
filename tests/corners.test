# ------------------------------------------------------------------------
# corners.test   every corner of a limits file has a library in its configuration
# ------------------------------------------------------------------------

namespace import ::tcltest::*

namespace eval ::test::corners {
    # Corner names of a signoff TOML file, with or without a lib: {name has_lib ...}
    proc corners_of {path} {
        if {![file readable $path]} {
            error "$path not found"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        set found {}
        foreach block [lrange [split [string map {"\[\[corner\]\]" \x01} $text] \x01] 1 end] {
            set block [lindex [split [string map {"\n\[" \x02} $block] \x02] 0]
            if {![regexp -line {^\s*name\s*=\s*"([^"]+)"} $block -> name]} {
                error "$path: a corner without a name"
            }
            lappend found $name [regexp -line {^\s*lib\s*=} $block]
        }
        if {![llength $found]} {
            error "$path: no corner"
        }
        return $found
    }

    # Corners of the limits file that the configuration gives no lib
    proc missing {limits configuration} {
        set given [corners_of $configuration]
        set missing {}
        foreach {name -} [corners_of $limits] {
            if {![dict exists $given $name] || ![dict get $given $name]} {
                lappend missing $name
            }
        }
        return $missing
    }
}

test corners-missing-found {a corner of the limits without a lib in the configuration is named} -body {
    set root [wuxcor::path build tests corners]
    file mkdir $root
    foreach {name text} {
        limits.toml "\[\[corner\]\]\nname = \"tt\"\n\n\[\[corner\]\]\nname = \"ss\"\n\n\[limits\]\n"
        config.toml "\[\[corner\]\]\nname = \"tt\"\nlib  = \[\"x.lib\"\]\n\n\[library\]\ncells = \[\]\n"
    } {
        set channel [open [file join $root $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    ::test::corners::missing [file join $root limits.toml] [file join $root config.toml]
} -result ss

test corners-garbled {a corner without a name is refused} -body {
    set path [file join [wuxcor::path build tests corners] garbled.toml]
    set channel [open $path w]
    puts $channel "\[\[corner\]\]\nprocess = \"tt\""
    close $channel
    ::test::corners::corners_of $path
} -returnCodes error -match glob -result {*garbled.toml: a corner without a name}

# signoff stops failing hd:liberty:CORNER/present once signoff/hd.toml holds a [[spec]] row,
# so this check stands in for it (pending row wuxcor:tool:hd-corner-presence)
test hd-corner-libraries {every corner of signoff/hd.limits.toml has a lib in signoff/hd.toml} -body {
    set missing [::test::corners::missing [wuxcor::path signoff hd.limits.toml] [wuxcor::path signoff hd.toml]]
    ::runner::figure hd-corner-libraries [llength $missing]
    expr {[llength $missing] ? "no lib at: $missing" : "ok"}
} -result ok

cleanupTests
