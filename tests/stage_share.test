# ------------------------------------------------------------------------
# stage_share.test   circuit comparison, shared stage cells, pin table
# ------------------------------------------------------------------------

namespace import ::tcltest::*

namespace eval ::test::share {
    variable macro sky130_sram_1kbyte_1rw1r_32x256_8
    variable root [wuxcor::path build tests share]
    variable netlist [wuxcor::spice::read [wuxcor::path tests cases share_stages.sp]]

    proc flat {name} {
        variable netlist
        return [wuxcor::circuit::flatten $netlist $name]
    }

    proc same {first second} {
        return [wuxcor::circuit::same [flat $first] [flat $second]]
    }

    proc write {name text} {
        variable root
        file mkdir $root
        set path [file join $root $name]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        return $path
    }
}

# ------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------

test same-names-dropped {instance, net and cell names and element order do not matter, both orders} -body {
    list [::test::share::same stage_a stage_b] [::test::share::same stage_b stage_a]
} -result {1 1}

test same-width {one W changed makes two stages different, both orders} -body {
    list [::test::share::same stage_a stage_w] [::test::share::same stage_w stage_a]
} -result {0 0}

test same-wiring {the same devices wired to another port differ} -body {
    list [::test::share::same stage_a stage_wired] [::test::share::same stage_wired stage_a]
} -result {0 0}

test same-parallel {equal devices in parallel, drain and source swapped, match through the tie break} -body {
    ::test::share::same parallel_a parallel_b
} -result 1

test same-rings {a ring of six resistors and two rings of three differ, both orders} -body {
    list [::test::share::same ring_six rings_three] [::test::share::same rings_three ring_six]
} -result {0 0}

test same-count {lists of different lengths differ} -body {
    wuxcor::circuit::same [::test::share::flat stage_a] [lrange [::test::share::flat stage_a] 1 end]
} -result 0

test flatten-source {an element that is no transistor, capacitor, resistor or instance is refused} -body {
    ::test::share::flat stage_source
} -returnCodes error -match glob -result {*share_stages.sp:*: element V1 is neither a transistor, a capacitor, a resistor nor an instance}

test flatten-empty {a subcircuit with no device is refused} -body {
    ::test::share::flat stage_empty
} -returnCodes error -match glob -result {*share_stages.sp: subcircuit stage_empty holds no device}

test flatten-missing {a subcircuit that is not in the file is refused} -body {
    ::test::share::flat stage_none
} -returnCodes error -match glob -result {*share_stages.sp: no subcircuit stage_none}

test flatten-devices {the reference stage flattens to five transistors and a capacitor, on its ports and inner nets} -body {
    lmap device [::test::share::flat stage_a] {
        lassign $device label terminals
        list [lindex $label 0] [lsort -unique [lmap {role net} $terminals {expr {[string match .* $net] ? "inner" : $net}}]]
    }
} -result {{fet {d probe vdd}} {fet {d probe vss}} {fet {clk probe q vss}} {fet {inner q vdd}} {fet {inner q vss}} {c {inner vss}}}

test number-suffix {SPICE numbers with scale suffixes} -body {
    lmap text {5.5f 1.12 2meg 3E-15 1k 0.5u} {format %.4g [wuxcor::circuit::number $text]}
} -result {5.5e-15 1.12 2e+06 3e-15 1000 5e-07}

test number-garbled {text that is no number is refused} -body {
    lmap text {x1 {} --2} {catch {wuxcor::circuit::number $text}}
} -result {1 1 1}

# ------------------------------------------------------------------------
# Shared cells
# ------------------------------------------------------------------------

test share-order {the first pin of two equal stages names their cell, in either order} -body {
    set macro $::test::share::macro
    set first [wuxcor::bench::share_cells $macro [dict create {din0[3]} [::test::share::flat stage_a] \
                   {addr0[2]} [::test::share::flat stage_b] csb0 [::test::share::flat stage_w]]]
    set second [wuxcor::bench::share_cells $macro [dict create {addr0[2]} [::test::share::flat stage_b] \
                    {din0[3]} [::test::share::flat stage_a] csb0 [::test::share::flat stage_w]]]
    list [string map [list ${macro}__ ""] $first] [string map [list ${macro}__ ""] $second]
} -result {{{din0[3]} din0_3__stage {addr0[2]} din0_3__stage csb0 csb0_stage} {{addr0[2]} addr0_2__stage {din0[3]} addr0_2__stage csb0 csb0_stage}}

test share-width {one W changed keeps two cells, in either order} -body {
    set macro $::test::share::macro
    set first [wuxcor::bench::share_cells $macro [dict create {din0[3]} [::test::share::flat stage_a] \
                   {addr0[2]} [::test::share::flat stage_w]]]
    set second [wuxcor::bench::share_cells $macro [dict create {addr0[2]} [::test::share::flat stage_w] \
                    {din0[3]} [::test::share::flat stage_a]]]
    list [string map [list ${macro}__ ""] $first] [string map [list ${macro}__ ""] $second]
} -result {{{din0[3]} din0_3__stage {addr0[2]} addr0_2__stage} {{addr0[2]} addr0_2__stage {din0[3]} din0_3__stage}}

# ------------------------------------------------------------------------
# Pin table
# ------------------------------------------------------------------------

test table-round-trip {a written table reads back pin by pin, in order} -body {
    set stages [dict create {din0[3]} {cell m__din0_3__stage} {addr0[2]} {cell m__din0_3__stage} csb0 {cell m__csb0_stage}]
    set path [::test::share::write round.pins [wuxcor::bench::pin_table_text m tt $stages {web0 m__web0_stage}]]
    wuxcor::bench::read_pin_table $path
} -result {{din0[3]} m__din0_3__stage {addr0[2]} m__din0_3__stage csb0 m__csb0_stage web0 m__web0_stage}

test table-garbled {an unparsed line names file and line} -body {
    wuxcor::bench::read_pin_table [::test::share::write garbled.pins "# pin cell\ndin0\[3\] m__din0_3__stage\ncsb0\n"]
} -returnCodes error -match glob -result {*garbled.pins:3: unparsed line: csb0}

test table-twice {a pin listed twice is refused} -body {
    wuxcor::bench::read_pin_table [::test::share::write twice.pins "csb0 m__csb0_stage\ncsb0 m__din0_3__stage\n"]
} -returnCodes error -match glob -result {*twice.pins:2: pin csb0 appears twice}

test table-empty {a table with no pin is refused} -body {
    wuxcor::bench::read_pin_table [::test::share::write empty.pins "# pin cell\n"]
} -returnCodes error -match glob -result {*empty.pins: no pin}

test table-missing {a missing table is refused} -body {
    wuxcor::bench::read_pin_table [file join $::test::share::root none.pins]
} -returnCodes error -match glob -result {pin table not found: */none.pins}

test stage-of-unknown {a pin that the table lacks names the table's pins and the bench command} -body {
    set folder [file join $::test::share::root stages tt]
    file mkdir $folder
    ::test::share::write stages/tt/m.pins "din0\[3\] m__din0_3__stage\n"
    wuxcor::bench::stage_of [file join $::test::share::root stages] tt m csb0
} -returnCodes error -match glob -result {*m.pins has no stage of pin csb0 (its pins: din0\[3\]); run wuxcor bench -pins 'din0\[3\] csb0' -corner tt}

test stage-in-file {the stage subcircuit of a file is the one with ports D CLK Q VDD VSS PROBE} -body {
    set path [::test::share::write one.sp ".subckt inner A Z\nR1 A Z 1k\n.ends\n.subckt m__x_stage D CLK Q VDD VSS PROBE\nX1 D Q inner\n.ends\n"]
    wuxcor::bench::stage_in_file $path
} -result m__x_stage

test stage-in-file-none {a file without a stage subcircuit is refused} -body {
    wuxcor::bench::stage_in_file [::test::share::write none.sp ".subckt inner A Z\nR1 A Z 1k\n.ends\n"]
} -returnCodes error -match glob -result {*none.sp holds 0 subcircuits with ports D CLK Q VDD VSS PROBE, one expected}

# ------------------------------------------------------------------------
# The fresh stage sample that make sample writes
# ------------------------------------------------------------------------

test sample-library {the stage sample keeps its library name and lists the pins its cell answers for} -body {
    set macro $::test::share::macro
    set path [wuxcor::path build lib pins sample ${macro}_tt.lib]
    set channel [open $path]
    set text [read $channel]
    close $channel
    regexp -line {^library \("([^"]+)"\)} $text -> library
    set listed [regexp -all -inline -line "^\\s+(\\S+)\\s+${macro}__din0_3__stage\\s*(?:\\*/)?\$" $text]
    list $library [lmap {- pin} $listed {set pin}] \
        [wuxcor::bench::read_pin_table [wuxcor::path build lib pins sample $macro.pins]]
} -result [list wuxcor_sky130_sram_1kbyte_1rw1r_32x256_8_pins_tt {{din0[3]} {addr0[2]}} \
               [list {din0[3]} sky130_sram_1kbyte_1rw1r_32x256_8__din0_3__stage \
                    {addr0[2]} sky130_sram_1kbyte_1rw1r_32x256_8__din0_3__stage]]

test stage-in-include {the stage subcircuit is found through a file that includes the stage file, as signoff hands it} -body {
    set stage [::test::share::write inner.sp ".subckt m__y_stage D CLK Q VDD VSS PROBE\nR1 D Q 1k\n.ends\n"]
    wuxcor::bench::stage_in_file [::test::share::write cells.spice "* the cells of a bench\n.include \"$stage\"\n"]
} -result m__y_stage
