package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set kit $env(PDK_ROOT)/ihp-sg13g2
set cases $root/tests/cases/char
set runs $root/build/crosscheck
set corner {name slow_1p08V_125C section mos_ss vdd 1.08 temperature 125}
set library $root/build/lib/ns_mux2_tg_1.[dict get $corner name].lib
source $root/tests/liberty_text.tcl

# slowest input transition, second load
set slew 2.5074
set load 0.0234
set row 7
set column 2

proc quoted {text} {
    lmap {whole inner} [regexp -all -inline {"([^"]*)"} $text] {set inner}
}

# one entry of a timing table, row by input transition and column by load, both from 1
proc liberty_entry {file pin related table row column {when ""}} {
    set text [read_text $file]

    set bodies [lmap {name body} [groups $text pin] {
        if {$name ne $pin} continue
        set body
    }]
    if {[llength $bodies] == 0} {
        error "$file: no pin $pin"
    }

    set timings {}
    foreach {unused body} [groups [lindex $bodies 0] timing] {
        regexp {related_pin\s*:\s*"([^"]*)"} $body -> name
        set condition ""
        regexp {[^_a-z]when\s*:\s*"([^"]*)"} $body -> condition
        if {[info exists name] && $name eq $related && $condition eq $when} {
            lappend timings $body
        }
        unset -nocomplain name
    }
    set where "$file: pin $pin, related pin $related"
    if {$when ne ""} {
        append where " when $when"
    }
    if {[llength $timings] == 0} {
        error "$where: no timing group"
    }
    if {[llength $timings] > 1} {
        error "$where: [llength $timings] timing groups"
    }

    set tables [lmap {template body} [groups [lindex $timings 0] $table] {set body}]
    if {[llength $tables] == 0} {
        error "$where: no $table table"
    }
    if {[llength $tables] > 1} {
        error "$where: [llength $tables] $table tables"
    }
    set body [lindex $tables 0]

    if {![regexp {index_2\s*\(\s*"([^"]*)"} $body -> loads]
            || ![regexp {index_1\s*\(\s*"([^"]*)"} $body -> slews]} {
        error "$where: $table has no index"
    }
    if {![regexp {values\s*\((.*)\)\s*;} $body -> values]} {
        error "$where: $table has no values"
    }
    set rows [quoted $values]
    set width [llength [split_values $loads]]
    if {[llength $rows] != [llength [split_values $slews]]} {
        error "$where: $table has [llength $rows] rows for [llength [split_values $slews]] transitions"
    }
    set number 0
    foreach line $rows {
        incr number
        set entries [split_values $line]
        if {[llength $entries] != $width} {
            error "$where: $table row $number has [llength $entries] values for $width loads"
        }
        foreach entry $entries {
            if {![plain_number $entry]} {
                error "$where: $table row $number: not a number: '$entry'"
            }
        }
    }
    if {$row < 1 || $row > [llength $rows] || $column < 1 || $column > $width} {
        error "$where: $table has no row $row, column $column"
    }
    return [lindex [split_values [lindex $rows $row-1]] $column-1]
}

# ns; 5 % of the table value, or 2 ps when that is larger
proc agrees {table simulated} {
    set band [expr {max(0.05 * abs($table), 0.002)}]
    expr {abs($simulated - $table) <= $band}
}

proc spiceinit {folder} {
    global kit
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    foreach name {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "osdi '[file join $kit libs.tech ngspice osdi $name.osdi]'"
    }
    close $channel
}

# values printed as NAME = NUMBER by one batch run of the deck in folder
proc simulate {folder deck names} {
    file mkdir $folder
    spiceinit $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel

    # ngspice also reads ~/.spiceinit, which can be the kit's with its paths under PDK, so
    # HOME is pointed at the run folder
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec env HOME=$folder ngspice -b deck.sp >& run.log} problem]
    } finally {
        cd $here
    }
    if {![file isfile [file join $folder run.log]]} {
        error "$folder: ngspice failed: $problem"
    }
    set log [read_text [file join $folder run.log]]

    if {[regexp -nocase -line {^.*timestep too small.*$} $log line]} {
        error "$folder: ngspice aborted: [string trim $line]"
    }
    if {$status} {
        error "$folder: ngspice failed: $problem"
    }
    set values {}
    foreach name $names {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> value] || ![plain_number $value]} {
            error "$folder: measure $name failed"
        }
        dict set values $name $value
    }
    return $values
}

proc delay_deck {} {
    global kit root corner slew load
    set vdd [dict get $corner vdd]
    set ramp [expr {$slew / 0.6}]
    set rise_start 1.0
    set rise_end [expr {$rise_start + $ramp}]
    set fall_start [expr {$rise_end + 5.0}]
    set fall_end [expr {$fall_start + $ramp}]
    string map [list \
        @models@ [file join $kit libs.tech ngspice models cornerMOSlv.lib] \
        @section@ [dict get $corner section] \
        @netlist@ $root/build/extracted/ns_mux2_tg_1.spice \
        @temperature@ [dict get $corner temperature] \
        @vdd@ $vdd \
        @rise_start@ $rise_start @rise_end@ $rise_end \
        @fall_start@ $fall_start @fall_end@ $fall_end \
        @stop@ [expr {$fall_end + 4.0}] \
        @load@ $load \
        @half@ [expr {0.5 * $vdd}] @low@ [expr {0.2 * $vdd}] @high@ [expr {0.8 * $vdd}] \
    ] [read_text $root/tests/cases/char/crosscheck_delay.sp]
}

# ns, from one run shared by every test below
proc simulated {name} {
    global runs delay_run
    if {![info exists delay_run]} {
        set status [catch {
            simulate $runs/delay [delay_deck] {rise_delay rise_slew fall_delay fall_slew}
        } result]
        set delay_run [list $status $result]
    }
    lassign $delay_run status result
    if {$status} {
        error $result
    }
    expr {[dict get $result $name] * 1e9}
}

proc table {name} {
    global library row column
    liberty_entry $library X A0 $name $row $column
}

proc compare {name simulated table} {
    puts [format "crosscheck %s: table %.4f ns, simulated %.4f ns" $name $table $simulated]
    if {![agrees $table $simulated]} {
        error [format "%s: table %.4f ns, simulated %.4f ns" $name $table $simulated]
    }
    return 1
}

test crosscheck-delay-entry {an entry is read by row of input transition and column of load} -body {
    list [liberty_entry $cases/crosscheck_fragment.lib X A0 cell_rise 7 2] \
        [liberty_entry $cases/crosscheck_fragment.lib X A0 cell_rise 1 7] \
        [liberty_entry $cases/crosscheck_fragment.lib X A0 fall_transition 7 2]
} -result {0.743681 1.40118 0.170144}

test crosscheck-delay-missing-file {a missing fragment fails} -body {
    liberty_entry $cases/no_such.lib X A0 cell_rise 7 2
} -returnCodes error -match glob -result {*no_such.lib: missing}

test crosscheck-delay-missing-pin {a pin that the fragment lacks fails} -body {
    liberty_entry $cases/crosscheck_fragment.lib Y A0 cell_rise 7 2
} -returnCodes error -match glob -result {*: no pin Y}

test crosscheck-delay-missing-group {a related pin without a timing group fails} -body {
    liberty_entry $cases/crosscheck_fragment.lib X S cell_rise 7 2
} -returnCodes error -match glob -result {*pin X, related pin S: no timing group}

test crosscheck-delay-missing-when {a condition that no timing group has fails} -body {
    liberty_entry $cases/crosscheck_fragment.lib X A0 cell_rise 7 2 !A1
} -returnCodes error -match glob -result {*related pin A0 when !A1: no timing group}

test crosscheck-delay-missing-table {a table that the group lacks fails} -body {
    liberty_entry $cases/crosscheck_fragment.lib X A0 rise_power 7 2
} -returnCodes error -match glob -result {*related pin A0: no rise_power table}

test crosscheck-delay-outside {a row past the table fails} -body {
    liberty_entry $cases/crosscheck_fragment.lib X A0 cell_rise 8 2
} -returnCodes error -match glob -result {*cell_rise has no row 8, column 2}

test crosscheck-delay-short-row {a row cut short fails, whichever entry is asked for} -body {
    liberty_entry $cases/crosscheck_short_row.lib X A0 cell_rise 1 1
} -returnCodes error -match glob -result {*cell_rise row 7 has 6 values for 7 loads}

test crosscheck-delay-not-number {an entry that is not a number fails} -body {
    liberty_entry $cases/crosscheck_not_number.lib X A0 fall_transition 7 2
} -returnCodes error -match glob -result {*fall_transition row 7: not a number: '-nan'}

test crosscheck-delay-band {agreement holds just inside 5 % and not just past it} -body {
    list [agrees 0.7 0.7343] [agrees 0.7 0.7357] [agrees 0.7 0.6657] [agrees 0.7 0.6643]
} -result {1 0 1 0}

test crosscheck-delay-floor {below 40 ps the band is 2 ps} -body {
    list [agrees 0.02 0.0219] [agrees 0.02 0.0221] [agrees 0.02 0.0181] [agrees 0.02 0.0179]
} -result {1 0 1 0}

test crosscheck-delay-aborted {a run that ngspice aborts fails} -body {
    simulate $runs/aborted [read_text $cases/crosscheck_aborted.sp] settle
} -returnCodes error -match glob -result {*ngspice aborted: *Timestep too small*}

test crosscheck-delay-failed-measure {a measure that fails fails the run} -body {
    simulate $runs/failed_measure [read_text $cases/crosscheck_failed_measure.sp] {crossing never}
} -returnCodes error -match glob -result {*measure never failed}

test crosscheck-delay-measures {the other measures of a run are read} -body {
    set crossing [dict get [simulate $runs/failed_measure \
        [read_text $cases/crosscheck_failed_measure.sp] crossing] crossing]
    expr {$crossing > 50e-12 && $crossing < 70e-12}
} -result 1

test crosscheck-delay-rise {X rise delay from A0 agrees with cell_rise} -body {
    compare "rise delay" [simulated rise_delay] [table cell_rise]
} -result 1

test crosscheck-delay-rise-slew {X rise slew agrees with rise_transition} -body {
    compare "rise slew" [simulated rise_slew] [table rise_transition]
} -result 1

test crosscheck-delay-fall {X fall delay from A0 agrees with cell_fall} -body {
    compare "fall delay" [simulated fall_delay] [table cell_fall]
} -result 1

test crosscheck-delay-fall-slew {X fall slew agrees with fall_transition} -body {
    compare "fall slew" [simulated fall_slew] [table fall_transition]
} -result 1

# the rise and fall of X differ by 7 % in delay and 13 % in slew at this point
test crosscheck-delay-swapped {a delay compared with the other edge does not agree} -body {
    list [agrees [table cell_fall] [simulated rise_delay]] \
        [agrees [table cell_rise] [simulated fall_delay]]
} -result {0 0}

test crosscheck-delay-swapped-slew {a slew compared with the other edge does not agree} -body {
    list [agrees [table fall_transition] [simulated rise_slew]] \
        [agrees [table rise_transition] [simulated fall_slew]]
} -result {0 0}

cleanupTests
