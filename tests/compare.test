package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set argv {}
source $root/char/compare.tcl
set cases $root/tests/cases/compare

proc parse {name} {
    liberty_reader::parse $::cases/$name
}

# straight lines between index points
test compare-interpolate-hand {a point inside a square of the table, against a hand calculation} -body {
    format %.6g [compare::interpolate {0.1 0.2} {0.01 0.03} {{1.0 3.0} {2.0 4.0}} 0.125 0.025 case]
} -result 2.75

test compare-interpolate-corner {an index point gives its own entry} -body {
    compare::interpolate {0.1 0.2} {0.01 0.03} {{1.0 3.0} {2.0 4.0}} 0.2 0.01 case
} -result 2.0

test compare-interpolate-outside {a load just past the index fails} -body {
    compare::interpolate {0.1 0.2} {0.01 0.03} {{1.0 3.0} {2.0 4.0}} 0.15 0.0301 case
} -returnCodes error -result {case load: 0.0301 lies outside the index 0.01 to 0.03}

test compare-interpolate-short-row {a row short of the index fails} -body {
    compare::interpolate {0.1 0.2} {0.01 0.03} {{1.0 3.0} {2.0}} 0.15 0.02 case
} -returnCodes error -result {case: a row of 1 values for 2 loads}

# the kit's own table, read at 0.0966 ns and 0.0234 pF; by hand from the values of
# sg13g2_einvn_2's A to Z cell_rise in the typical file, 0.0452149 at 0.00556376 pF and
# 0.200734 at 0.0513638 pF: 0.0452149 + 0.1555191 * 0.01783624 / 0.04580004 = 0.10578
test compare-kit-hand {the kit's einvn_2 rise delay at the index slew and 0.0234 pF matches the hand figure} -body {
    set path [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set library [liberty_reader::parse $path]
    set cell [compare::cell $library $path sg13g2_einvn_2]
    set pin [lindex [liberty_reader::children $cell pin Z] 0]
    foreach timing [liberty_reader::children $pin timing] {
        if {[liberty_reader::attribute $timing related_pin] eq "A"} {
            set group [lindex [liberty_reader::children $timing cell_rise] 0]
        }
    }
    lassign [compare::table_of $library $group case] index_1 index_2 rows
    format %.5f [compare::interpolate $index_1 $index_2 $rows 0.0966 0.0234 case]
} -result 0.10578

# the worst arc
test compare-worst {the largest delay of the data and enable arcs, a disable arc left out, its own index used} -body {
    compare::worst [parse two_arcs.lib] two_arcs.lib ns_case_2 {cell_rise cell_fall} 0.15 0.03
} -result {6.0 {A cell_fall}}

test compare-worst-order {the same worst whichever kind comes first} -body {
    compare::worst [parse two_arcs.lib] two_arcs.lib ns_case_2 {cell_fall cell_rise} 0.15 0.03
} -result {6.0 {A cell_fall}}

test compare-worst-enable {an enable arc that is slowest is the worst} -body {
    compare::worst [parse two_arcs.lib] two_arcs.lib ns_case_2 {cell_rise} 0.2 0.03
} -result {6.5 {TE_B cell_rise}}

test compare-worst-none {a cell without the kind fails} -body {
    compare::worst [parse two_arcs.lib] two_arcs.lib ns_case_2 {rise_transition} 0.15 0.03
} -returnCodes error -result {two_arcs.lib: ns_case_2 has no rise_transition at all}

test compare-worst-short {a table with a short row fails, naming cell, pin and arc} -body {
    compare::worst [parse short_row.lib] short_row.lib ns_case_2 {cell_fall} 0.15 0.03
} -returnCodes error -result {short_row.lib: ns_case_2 Z A cell_fall: a row of 1 values for 2 loads}


test compare-worst-shift {a table read at the load plus its kind's shift, as the kit's three-state tables are} -body {
    list [compare::worst [parse two_arcs.lib] two_arcs.lib ns_case_2 {cell_fall} 0.15 0.02 {cell_fall 0.01}] \
        [compare::worst [parse two_arcs.lib] two_arcs.lib ns_case_2 {cell_fall} 0.15 0.03]
} -result {{6.0 {A cell_fall}} {6.0 {A cell_fall}}}

test compare-own-shifts {the shifts are the output's own rise and fall capacitance, each for its own edge} -body {
    compare::own_shifts [parse two_arcs.lib] two_arcs.lib ns_case_2 Z
} -result {cell_rise 0.004 rise_transition 0.004 cell_fall 0.005 fall_transition 0.005}

test compare-own-shifts-missing {an output without its rise capacitance fails} -body {
    compare::own_shifts [parse short_row.lib] short_row.lib ns_case_2 Z
} -returnCodes error -result {short_row.lib: ns_case_2 pin Z rise_capacitance '' is not a number}

# leakage with the driver on and off
test compare-leakage {the mean of the states with TE_B low, and of those with it high} -body {
    compare::leakage [parse two_arcs.lib] two_arcs.lib ns_case_2 TE_B
} -result {20.0 4.0}

test compare-leakage-no-state {a leakage state that names no TE_B level fails} -body {
    compare::leakage [parse no_state.lib] no_state.lib ns_case_2 TE_B
} -returnCodes error -result {no_state.lib: ns_case_2 leakage when 'A' names no state of TE_B}

test compare-cell-missing {a cell the file lacks fails} -body {
    compare::cell [parse two_arcs.lib] two_arcs.lib ns_case_4
} -returnCodes error -result {two_arcs.lib: 0 cells ns_case_4, not one}

# strings continued over lines, as the kit's statetables are
test compare-reader-continued {a string continued with a backslash over lines is one string} -body {
    set cell [lindex [dict get [parse continued.lib] groups] 0]
    list [liberty_reader::attribute $cell area] [llength [dict get $cell groups]]
} -result {1.0 1}

test compare-reader-open-string {a string that is not closed on its line fails} -body {
    parse open_string.lib
} -returnCodes error -match glob -result {*open_string.lib:3: string is not closed}

cleanupTests
