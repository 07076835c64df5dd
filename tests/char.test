package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set argv {}
source $root/char/char.tcl
set cases $root/tests/cases/char
set limits $root/signoff/nest_slice.limits.toml
set scratch [file join $root build tests char]
file delete -force $scratch
file mkdir $scratch

# a build folder of its own, holding copies of the extracted netlists and LEFs
proc scratch_build {name} {
    global root scratch
    set build [file join $scratch $name]
    file mkdir [file join $build extracted] [file join $build lef]
    foreach cell {ns_tinv_1 ns_mux2i_gdi_1} {
        file copy -force [file join $root build extracted $cell.spice] [file join $build extracted]
        file copy -force [file join $root build lef $cell.lef] [file join $build lef]
    }
    return $build
}

# runs the characteriser in its own tclsh with the given environment, returning exit code and output
proc characterise {build cell corner environment} {
    global root
    set saved [array get ::env]
    array set ::env [concat [list CHAR_BUILD $build] $environment]
    set status [catch {exec [info nameofexecutable] $root/char/char.tcl $cell $corner 2>@1} output]
    regsub {\n?child process exited abnormally$} $output "" output
    restore_environment $saved
    return [list $status $output]
}

# unsetting the whole env array would cut it from the process environment, so only added keys go
proc restore_environment {saved} {
    foreach key [array names ::env] {
        if {![dict exists $saved $key]} {
            unset ::env($key)
        }
    }
    array set ::env $saved
}

# saved ngspice logs
test char-log-failed-measure {a log with a failed measure stops the run, naming the measure} -body {
    pool::read_log $cases/failed_measure.log {d1_0 s1_0 l1_0 b1_0}
} -result {error {no result d1_0: Error: measure  d1_0  trig(TRIG) : out of interval}}

test char-log-timestep {a log that reports an aborted run fails even though it printed measures} -body {
    pool::read_log $cases/timestep_too_small.log {d1_0 s1_0 l1_0 b1_0}
} -match glob -result {error {run aborted: *Timestep too small*}}

test char-log-non-numeric {a result that is not a number fails} -body {
    pool::read_log $cases/non_numeric.log {leakage_0 leakage_1 leakage_2 leakage_3}
} -result {error {leakage_1 is 'nan', not a number}}

test char-log-missing {a missing log fails} -body {
    pool::read_log $cases/no_such.log {d1_0}
} -match glob -result {error {no log *no_such.log}}

test char-log-good {every named result is read back} -body {
    pool::read_log $cases/non_numeric.log {leakage_0 leakage_2}
} -result {ok {leakage_0 9.822074e-11 leakage_2 1.122644e-10}}

# the same logs stop a whole cell, with one line and no fragment
foreach {name log pattern} {
    failed_measure failed_measure.log {char: ns_tinv_1 typ_1p20V_25C: A-Z compare light slew 0.3294 load * (TE_B=0): no result *}
    timestep timestep_too_small.log {char: ns_tinv_1 typ_1p20V_25C: A-Z compare light slew 0.3294*: run aborted: *Timestep too small*}
    non_numeric non_numeric_compare.log {char: ns_tinv_1 typ_1p20V_25C: A-Z compare light slew 0.3294 load 0.001 (TE_B=0): l1_0 is 'nan', not a number *}
    no_such_vector no_such_vector.log {char: ns_tinv_1 typ_1p20V_25C: A-Z compare light slew 0.3294 load 0.001 (TE_B=0): no result d1_0: *no such vector*}
} {
    test char-stop-$name "a run whose log is $log stops the cell with one line and writes no fragment" -body {
        set build [scratch_build stop_$name]
        lassign [characterise $build ns_tinv_1 typ_1p20V_25C [list NS_SAVED_LOG $cases/$log \
            PATH $cases/bin:$::env(PATH)]] status output
        list $status [llength [split [string trim $output] \n]] [string match $pattern $output] \
            [file exists [file join $build lib ns_tinv_1.typ_1p20V_25C.lib]]
    } -result {1 1 1 0}
}

test char-stop-netlist {a missing netlist stops the cell and writes no fragment} -body {
    set build [scratch_build no_netlist]
    file delete [file join $build extracted ns_tinv_1.spice]
    lassign [characterise $build ns_tinv_1 typ_1p20V_25C {}] status output
    list $status [string match "char: ns_tinv_1 typ_1p20V_25C: netlist *ns_tinv_1.spice is missing" $output] \
        [file exists [file join $build lib ns_tinv_1.typ_1p20V_25C.lib]]
} -result {1 1 0}

test char-no-such-vector-once {a measure of a net that does not exist stops at once, with no longer run} -body {
    file exists [file join $scratch stop_no_such_vector char ns_tinv_1 typ_1p20V_25C runs.log]
} -result 0

test char-fragment-again {a fragment written again from the saved runs equals the one the runs wrote} -body {
    set build [scratch_build fragment]
    foreach corner {slow_1p08V_125C typ_1p20V_25C} {
        file mkdir [file join $build char ns_tinv_1 $corner]
        foreach file {results.tcl max_capacitance.tsv} {
            file copy -force [file join $root build char ns_tinv_1 $corner $file] [file join $build char ns_tinv_1 $corner]
        }
    }
    set saved [array get ::env]
    set ::env(CHAR_BUILD) $build
    set status [catch {exec [info nameofexecutable] $root/char/char.tcl fragment ns_tinv_1 typ_1p20V_25C 2>@1} output]
    restore_environment $saved
    set channel [open [file join $build lib ns_tinv_1.typ_1p20V_25C.lib]]
    set again [read $channel]
    close $channel
    set channel [open [file join $root build lib ns_tinv_1.typ_1p20V_25C.lib]]
    set first [read $channel]
    close $channel
    list $status [expr {$again eq $first}]
} -result {0 1}

test char-disable-positive {every disable delay and transition of ns_tinv_1 is positive at both corners} -body {
    set found 0
    set negative {}
    foreach corner {typ_1p20V_25C slow_1p08V_125C} {
        set channel [open [file join $root build lib ns_tinv_1.$corner.lib]]
        set text [read $channel]
        close $channel
        set at [string first "timing_type : three_state_disable;" $text]
        if {$at < 0} {
            error "$corner: no three_state_disable arc"
        }
        set end [string first "internal_power ()" $text $at]
        set group [string range $text $at [expr {$end < 0 ? "end" : $end}]]
        foreach {whole rows} [regexp -all -inline {values \( \\\s*((?:"[^"]*"[, \\\s]*){7})\);} $group] {
            foreach row [regexp -all -inline {"[^"]*"} $rows] {
                foreach value [split [string trim $row \"] ,] {
                    incr found
                    if {![pool::number [string trim $value]] || $value <= 0} {
                        lappend negative $value
                    }
                }
            }
        }
    }
    list $found $negative
} -result {392 {}}

# corners and kit
test char-corner-slow {the slow corner comes from the limits file} -body {
    set corner [setup::corner $limits slow_1p08V_125C]
    list [dict get $corner section] [dict get $corner vdd] [dict get $corner temp] [file tail [dict get $corner models]]
} -result {mos_ss 1.08 125 cornerMOSlv.lib}

test char-corner-unknown {a corner that the limits file lacks is refused by name} -body {
    setup::corner $limits fast_1p32V_m40C
} -returnCodes error -match glob -result {corner fast_1p32V_m40C is not in *}

test char-corner-nokit {a kit that the machine lacks is refused by name} -body {
    setup::corner $cases/nokit.limits.toml typ_1p20V_25C
} -returnCodes error -match glob -result {kit nokit is not on this machine*}

test char-corner-process {a process without a model section is refused by name} -body {
    setup::corner $cases/no_section.limits.toml typ_1p20V_25C
} -returnCodes error -match glob -result {corner typ_1p20V_25C: process xx has no section mos_xx in *}

test char-corner-garbled {a corner whose supply is not a number is refused} -body {
    setup::corner $cases/garbled.limits.toml typ_1p20V_25C
} -returnCodes error -match glob -result {*corner typ_1p20V_25C: vdd 'one point two' is not a number}

# side states and capacitance
test char-slowest-first {the slower side state is picked when it comes first} -body {
    char::slowest {{3 0 rise} {A1_1 0.9 A1_0 0.2} {3 6 rise} {A1_1 3.1 A1_0 1.0}}
} -result A1_1

test char-slowest-second {the slower side state is picked when it comes second} -body {
    char::slowest {{3 0 rise} {A1_0 0.2 A1_1 0.9} {3 6 rise} {A1_0 1.0 A1_1 3.1}}
} -result A1_1

test char-slowest-disagree {where the two points disagree both states are kept} -body {
    char::slowest {{3 0 rise} {A1_0 0.2 A1_1 0.9} {3 6 rise} {A1_0 3.2 A1_1 3.1}}
} -result {A1_1 A1_0}

test char-slowest-tie {a state slower by a thousandth or less is a tie, and the first is kept} -body {
    list [char::slowest {{3 0 rise} {A1_0 1.0 A1_1 1.001} {3 6 rise} {A1_0 3.0 A1_1 3.003}}] \
        [char::slowest {{3 0 rise} {A1_1 1.001 A1_0 1.0} {3 6 rise} {A1_1 3.003 A1_0 3.0}}]
} -result {A1_0 A1_1}

test char-slowest-past-tie {a state slower by one step more than a thousandth is picked, in either order} -body {
    list [char::slowest {{3 0 rise} {A1_0 1.0 A1_1 1.0011}}] [char::slowest {{3 0 rise} {A1_1 1.0011 A1_0 1.0}}]
} -result {A1_1 A1_1}

test char-slowest-tie-ns {below 0.1 ns the tie is 0.1 ps} -body {
    list [char::slowest {{3 0 rise} {A1_0 0.01 A1_1 0.0101}}] [char::slowest {{3 0 rise} {A1_0 0.01 A1_1 0.01011}}]
} -result {A1_0 A1_1}

test char-combine-order {an entry takes the slowest state's delay and the slowest slew of all, in either order} -body {
    set first [liberty::combine {A1_0 {delay 1.0 slew 2.0 internal 5.0} A1_1 {delay 2.0 slew 1.0 internal 7.0}}]
    set second [liberty::combine {A1_1 {delay 2.0 slew 1.0 internal 7.0} A1_0 {delay 1.0 slew 2.0 internal 5.0}}]
    list [dict get $first delay] [dict get $first slew] [dict get $first internal] [dict get $first state] \
        [dict get $second delay] [dict get $second slew] [dict get $second internal] [dict get $second state]
} -result {2.0 2.0 7.0 A1_1 2.0 2.0 7.0 A1_1}

test char-combine-missing-slew {a state with no slew stops the entry} -body {
    liberty::combine {A1_0 {delay 1.0 slew 2.0} A1_1 {delay 2.0}}
} -returnCodes error -result {no slew in state A1_1}

test char-combine-garbled-slew {a slew that is not a number stops the entry} -body {
    liberty::combine {A1_0 {delay 1.0 slew nan}}
} -returnCodes error -result {slew 'nan' in state A1_0 is not a number}

test char-groups-split {a light load whose edge needs a tenth of the others' step gets a deck of its own} -body {
    char::cheapest_groups {{0 0.001 11.0} {1 0.01 11.0} {2 0.01 11.0}}
} -result {0 {1 2}}

test char-groups-merge {loads on one step share one deck, since each deck costs its models} -body {
    char::cheapest_groups {{0 0.01 11.0} {1 0.01 11.0} {2 0.01 11.0}}
} -result {{0 1 2}}

test char-groups-garbled {a step that is not a positive number fails} -body {
    char::cheapest_groups {{0 0.01 11.0} {1 0 11.0}}
} -returnCodes error -result {cheapest_groups: '0' of load 1 is not a positive number}

test char-groups-empty {no loads fails} -body {
    char::cheapest_groups {}
} -returnCodes error -result {cheapest_groups: no loads}

test char-between {a figure on the line between the compare loads, held to the nearer end outside them} -body {
    list [char::between 1.0 3.0 0.0 1.0 0.5] [char::between 1.0 3.0 0.0 1.0 -1.0] [char::between 1.0 3.0 0.0 1.0 2.0]
} -result {2.0 1.0 3.0}

test char-between-garbled {a figure that is not a number fails} -body {
    char::between 1.0 fast 0.0 1.0 0.5
} -returnCodes error -result {between: 'fast' is not a number}


# decks run together: costs of 0.5 s a deck and 1.5e-4 s an instance step, so that two decks of
# four instances over 5 ns, one at a 10 ps step, save time together while the other's step is
# over 3.75 ps
proc packed {specs} {
    set saved [list $char::step_cost $char::deck_cost]
    lassign {1.5e-4 0.5} char::step_cost char::deck_cost
    set result [char::pack $specs]
    lassign $saved char::step_cost char::deck_cost
    return $result
}

proc spec {slew step {kind transient} {interval 5.0} {count 4}} {
    dict create slew $slew step $step kind $kind interval $interval \
        instances [lmap id [lsearch -all [lrepeat $count x] x] {dict create id $id}]
}

test char-pack-join {decks of one slew and kind that cost less together run as one} -body {
    packed [dict create a [spec 0.0966 0.01] b [spec 0.0966 0.0038]]
} -result {{a b}}

test char-pack-apart {a deck whose step would slow the other more than a deck's cost runs on its own} -body {
    packed [dict create a [spec 0.0966 0.01] b [spec 0.0966 0.0037]]
} -result {a b}

test char-pack-apart-reversed {the same two in the other order stay apart too} -body {
    packed [dict create b [spec 0.0966 0.0037] a [spec 0.0966 0.01]]
} -result {b a}

test char-pack-interval {a deck whose interval would lengthen the other's too much runs on its own, in either order} -body {
    list [packed [dict create a [spec 0.0966 0.01] b [spec 0.0966 0.01 transient 50.0]]] \
        [packed [dict create b [spec 0.0966 0.01 transient 50.0] a [spec 0.0966 0.01]]]
} -result {{a b} {b a}}

test char-pack-slew-kind {decks of another slew or kind never join} -body {
    packed [dict create a [spec 0.0966 0.01] b [spec 0.174 0.01] c [spec 0.0966 0.01 capacitance]]
} -result {a b c}

test char-pack-best-first {of three decks the pair that saves most joins first, and the third, which would have joined either alone, then stays apart} -body {
    packed [dict create a [spec 0.0966 0.0038] b [spec 0.0966 0.01] c [spec 0.0966 0.01]]
} -result {a {b c}}

test char-pack-alone {a deck marked to run alone does} -body {
    set b [spec 0.0966 0.01]
    dict set b alone 1
    packed [dict create a [spec 0.0966 0.01] b $b c [spec 0.0966 0.01]]
} -result {{a c} b}

# edges whose off stack drifts past the window
test char-leaves-off {an edge of A with TE_B high, or one driving Z, leaves ns_tinv_1's output off; A with TE_B low and TE_B itself do not} -body {
    set description [cell::describe $root/cells/topology.tsv $root/build/lef/ns_tinv_1.lef ns_tinv_1]
    lmap instance [list {pin A start 0 state {{TE_B 1}}} {pin A start 1 state {{TE_B 1}}} {pin A start 0 state {{TE_B 0}}} \
        {pin TE_B start 0 state {{A 0}}} {pin TE_B start 1 state {{A 1}}} {drive Z start 0 state {{A 0} {TE_B 1}}}] {
        char::leaves_off $description $instance
    }
} -result {1 1 0 0 0 1}

test char-leaves-off-mux {no edge of a cell without a three-state output leaves one off} -body {
    set description [cell::describe $root/cells/topology.tsv $root/build/lef/ns_mux2_tg_1.lef ns_mux2_tg_1]
    char::leaves_off $description {pin S start 0 state {{A0 0} {A1 0}}}
} -result 0

test char-shifted {a deck's instances and their partners are numbered on from an offset} -body {
    char::shifted {{id 0 partner 1} {id 1 partner 0} {id 2}} 6
} -result {{id 6 partner 7} {id 7 partner 6} {id 8}}

# a deck of two members, of 2 and of 12 instances, with one result each, whose failed run is read
# again from a saved log
set pack_specs [dict create a [spec 0.0966 0.01 transient 5.0 2] b [spec 0.0966 0.01 transient 5.0 12]]
proc pack_log {text} {
    global scratch
    set folder [file join $scratch unpack]
    file mkdir $folder
    set channel [open [file join $folder run.log] w]
    puts $channel $text
    close $channel
    dict create keys {a b} offsets {0 2} names {{d1_0 d1_1} {d1_2 d1_13}} folder $folder
}

test char-unpack-values {each deck gets its own results, numbered back from its offset} -body {
    char::unpack $pack_specs [pack_log ""] {ok {d1_0 1 d1_1 2 d1_2 3 d1_13 4}}
} -result {a {ok {d1_0 1 d1_1 2}} b {ok {d1_0 3 d1_11 4}}}

test char-unpack-owner {a failure goes to its own deck, numbered back, and the other deck keeps its results} -body {
    char::unpack $pack_specs [pack_log "d1_0 = 1\nd1_1 = 2\nd1_2 = 3\nError: measure  d1_13  trig(TARG) : out of interval"] \
        {error {no result d1_13: Error: measure  d1_13  trig(TARG) : out of interval}}
} -result {a {ok {d1_0 1 d1_1 2}} b {error {no result d1_11: Error: measure  d1_11  trig(TARG) : out of interval}}}

test char-unpack-first-owner {a failure of the first deck's instance is its own, and the second deck keeps its results} -body {
    char::unpack $pack_specs [pack_log "d1_0 = 1\nd1_2 = 3\nd1_13 = 4"] {error {no result d1_1}}
} -result {a {error {no result d1_1}} b {ok {d1_0 3 d1_11 4}}}

test char-unpack-both {failures in both decks go to each} -body {
    char::unpack $pack_specs [pack_log "d1_0 = 1\nd1_13 = 4"] {error {no result d1_1}}
} -result {a {error {no result d1_1}} b {error {no result d1_0}}}

test char-unpack-no-owner {an aborted run gives no deck an outcome, so each runs alone} -body {
    char::unpack $pack_specs [pack_log "d1_0 = 1\nd1_1 = 2\nd1_2 = 3\nd1_13 = 4\nsimulation(s) aborted"] \
        {error {run aborted: simulation(s) aborted}}
} -result {}

test char-unpack-no-log {a run whose log is missing gives no deck an outcome} -body {
    set pack [pack_log ""]
    file delete [file join [dict get $pack folder] run.log]
    char::unpack $pack_specs $pack {error {ngspice failed: crashed}}
} -result {}

test char-unpack-single {a deck on its own takes any failure as its own} -body {
    char::unpack $pack_specs [dict create keys b offsets 0 names {{d1_0 d1_11}} folder nowhere] {error {run aborted: Timestep too small}}
} -result {b {error {run aborted: Timestep too small}}}

test char-unpack-garbled {a result that names no instance fails} -body {
    char::unpack $pack_specs [pack_log ""] {ok {d1_0 1 total 2}}
} -returnCodes error -result {unpack: result 'total' names no instance}

test char-slowest-garbled {a delay that is not a number fails} -body {
    char::slowest {{3 0 rise} {A1_0 0.2 A1_1 fast}}
} -returnCodes error -match glob -result {slowest: delay 'fast'*}

test char-largest-first {the largest pin capacitance is kept when it comes first} -body {
    char::largest {{S=0} 4.63 {S=1} 0.79}
} -result {S=0 4.63}

test char-largest-second {the largest pin capacitance is kept when it comes second} -body {
    char::largest {{S=1} 0.79 {S=0} 4.63}
} -result {S=0 4.63}

test char-largest-garbled {a capacitance that is not a number fails} -body {
    char::largest {{S=1} 0.79 {S=0} {}}
} -returnCodes error -match glob -result {largest: '' of S=0 is not a number}

test char-largest-empty {no capacitance at all fails} -body {
    char::largest {}
} -returnCodes error -result {largest: no values}

# settle tolerance is 2% of vdd
test char-settle-inside {an output just inside the tolerance has settled} -body {
    list [measure::settled 1.1761 1 1.2] [measure::settled 0.0239 0 1.2]
} -result {1 1}

test char-settle-outside {an output just past the tolerance has not settled} -body {
    list [measure::settled 1.1759 1 1.2] [measure::settled 0.0241 0 1.2]
} -result {0 0}

test char-settle-garbled {a level that is not a number fails} -body {
    measure::settled {} 1 1.2
} -returnCodes error -result {settle: '' is not a number}

# max_capacitance where the slowest slew reaches 2.5074 ns
test char-max-capacitance-between {the limit between two loads is found on the straight line} -body {
    format %.4f [liberty::max_capacitance {0.1 0.9 1.6 2.0 3.0 4.5 7.0} 2.5074]
} -result 0.0867

test char-max-capacitance-never {an output that never reaches the limit keeps the largest load} -body {
    liberty::max_capacitance {0.1 0.2 0.3 0.4 0.5 0.6 2.5073} 2.5074
} -result 0.3

test char-max-capacitance-just {a slew just at the limit on the last load gives that load} -body {
    liberty::max_capacitance {0.1 0.2 0.3 0.4 0.5 0.6 2.5074} 2.5074
} -result 0.3

test char-max-capacitance-garbled {a slew that is not a number fails} -body {
    liberty::max_capacitance {0.1 0.2 x 0.4 0.5 0.6 0.7} 2.5074
} -returnCodes error -match glob -result {max_capacitance: slew 'x'*}

test char-max-capacitance-nan {a slew that ngspice left as nan fails} -body {
    liberty::max_capacitance {0.1 0.2 NaN 0.4 0.5 0.6 0.7} 2.5074
} -returnCodes error -match glob -result {max_capacitance: slew 'NaN'*}

test char-liberty-number {a Liberty figure must be a finite number} -body {
    list [liberty::number 0.00462905] [catch {liberty::number Inf}] [catch {liberty::number NaN}] [catch {liberty::number {}}]
} -result {0.00462905 1 1 1}

# deck timing keeps piecewise-linear corners off the step grid
test char-timing-off-grid {every ramp corner sits at least a fifth of a step off the grid} -body {
    set worst 1.0
    foreach slew $setup::slews {
        foreach step {0.002 0.0037 0.005 0.02} {
            set timing [decks::timing $slew 11.0 $step]
            foreach key {start} {
                foreach time [list [dict get $timing $key] [expr {[dict get $timing $key] + [dict get $timing ramp]}]] {
                    set fraction [expr {fmod($time / [dict get $timing step], 1.0)}]
                    set worst [expr {min($worst, $fraction, 1.0 - $fraction)}]
                }
            }
        }
    }
    expr {$worst >= 0.2}
} -result 1

# drive and load index
test char-drive {the drive is the last number of the name, and a drive-N cell's loads are N times the leaf index} -body {
    list [cell::drive ns_tinv_2] [cell::drive ns_tinv_4] [cell::drive ns_mux2_tg_1] \
        [dict get [cell::describe $root/cells/topology.tsv $root/build/lef/ns_tinv_1.lef ns_tinv_1] loads]
} -result {2 4 1 {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}}

test char-drive-none {a name that ends in no drive, or in drive 0, fails} -body {
    list [catch {cell::drive ns_mux2x8} first] $first [catch {cell::drive ns_case_0} second] $second
} -result {1 {ns_mux2x8: no drive at the end of its name} 1 {ns_case_0: no drive at the end of its name}}

test char-drive-table {a Liberty table of a drive-2 cell states twice the leaf index} -body {
    set loads [lmap load $setup::loads {expr {2 * $load}}]
    lindex [split [liberty::table cell_rise TIMING_DELAY_7x7ds1 [lrepeat 7 [lrepeat 7 0.1]] 0 $loads] \n] 2
} -result {  index_2 ("0.002, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");}

test char-drive-max-capacitance {max_capacitance of a drive-2 cell reads its own loads, and is its heaviest where no slew reaches the limit} -body {
    set loads [lmap load $setup::loads {expr {2 * $load}}]
    list [liberty::max_capacitance {0.1 0.2 0.3 0.4 0.5 0.6 0.7} 2.5074 $loads] \
        [format %.4g [liberty::max_capacitance {0.1 0.5 1.0 2.0 3.0 4.0 5.0} 2.5 $loads]]
} -result {0.6 0.1728}

# where energies are read
test char-tail-past-window {a deck that stops past the window reads its energies at the window's end, and one that stops sooner two steps before its stop} -body {
    lmap stop {10.9 10.22 10.2 4.2} {format %.6g [measure::tail_time [list start 0.2 stop $stop step 0.01]]}
} -result {10.2 10.2 10.18 4.18}

# an enable edge starts its output at the other rail
test char-enable-start {the enable deck of ns_tinv_1 pulls Z to the rail opposite the one it drives and lets it go before the edge, with no initial condition on Z} -body {
    set description [cell::describe $root/cells/topology.tsv $root/build/lef/ns_tinv_1.lef ns_tinv_1]
    set corner [setup::corner $limits slow_1p08V_125C]
    foreach arc [arcs::plan $description] {
        if {[dict get $arc type] eq "three_state"} {
            set enable $arc
        }
    }
    set lines {}
    foreach state [dict get $enable states] index {0 1} {
        set instances [arcs::instances $description $enable $state $index {0.001} 0 1e-6]
        set deck [decks::transient $description $corner netlist.spice title [lrange $instances 0 0] \
            [decks::timing 0.0966 4.0 0.005] {}]
        set timing [decks::timing 0.0966 4.0 0.005 [char::lead {kind enable slew 0.0966}]]
        lappend lines [list [cell::label $state] [lindex [dict get $enable drives] $index] \
            [regexp -inline -line {^bpull_0 .*$} $deck] [regexp -inline -line {^vpull_0 .*$} $deck] \
            [regexp -all -line {^\.ic v\(z_0\)} $deck] [expr {[dict get $timing start] > 1.93}]]
    }
    set lines
} -result {{A=0 1 {{bpull_0 z_0 0 i=v(pull_0)*(v(z_0)-0.0)}} {{vpull_0 pull_0 0 pwl(0 0 0.4n 0 0.43n 0.00011 1.9n 0.00011 1.93n 0)}} 0 1} {A=1 0 {{bpull_0 z_0 0 i=v(pull_0)*(v(z_0)-1.08)}} {{vpull_0 pull_0 0 pwl(0 0 0.4n 0 0.43n 0.00011 1.9n 0.00011 1.93n 0)}} 0 1}}

# steps of the saved grid decks
test char-grid-step {every grid deck of the central cells ran at most setup::grid_step and a fifth of its slew} -body {
    set faults {}
    foreach cell {ns_mux2i_gdi_1 ns_mux2_tg_1 ns_tinv_1} {
        foreach corner {slow_1p08V_125C typ_1p20V_25C} {
            set channel [open [file join $root build char $cell $corner results.tcl]]
            set grids [lindex [read $channel] 0 3]
            close $channel
            dict for {key result} $grids {
                if {[llength $key] != 4} {
                    continue
                }
                set step [dict get [lindex $result 0] step]
                set slew [lindex $setup::slews [lindex $key 2]]
                if {$step > $setup::grid_step * 1.0001 || 5 * $step > $slew * 1.0001} {
                    lappend faults "$cell $corner $key: $step"
                }
            }
        }
    }
    set faults
} -result {}

# pool size
test char-pool-jobs {NS_JOBS lowers the pool} -body {
    set ::env(NS_JOBS) 1
    pool::size
} -cleanup {unset ::env(NS_JOBS)} -result 1

test char-pool-jobs-garbled {an NS_JOBS that is not a count fails} -body {
    set ::env(NS_JOBS) two
    pool::size
} -cleanup {unset ::env(NS_JOBS)} -returnCodes error -result {NS_JOBS 'two' is not a positive count}

# cell descriptions
test char-function-garbled {a function naming no input is refused} -body {
    cell::value {!(B & A)} {{A 1}} ns_test
} -returnCodes error -result {ns_test: '!(B & A)' names a pin that is not an input}

test char-gdi-arcs {the GDI mux has two S arcs, each with its own when, and no plain one} -body {
    set description [cell::describe $root/cells/topology.tsv $root/build/lef/ns_mux2i_gdi_1.lef ns_mux2i_gdi_1]
    lmap arc [arcs::plan $description] {
        list [dict get $arc pin] [dict get $arc sense] [cell::when [dict get $arc when]]
    }
} -result {{A0 negative_unate {}} {A1 negative_unate {}} {S negative_unate !A0&A1} {S positive_unate A0&!A1}}

test char-tinv-arcs {the tri-state inverter has a data arc and an enable arc from TE_B} -body {
    set description [cell::describe $root/cells/topology.tsv $root/build/lef/ns_tinv_1.lef ns_tinv_1]
    lmap arc [arcs::plan $description] {
        list [dict get $arc pin] [dict get $arc type] [dict get $arc sense]
    }
} -result {{A combinational negative_unate} {TE_B three_state negative_unate}}

# ngspice environment
test char-environment {a run with HOME empty and PDK=nokit still finds the kit} -body {
    set saved [array get ::env]
    set ::env(HOME) ""
    set ::env(PDK) nokit
    set corner [setup::corner $limits typ_1p20V_25C]
    set description [cell::describe $root/cells/topology.tsv $root/build/lef/ns_tinv_1.lef ns_tinv_1]
    set instances [list [dict create id 0 state {{A 0} {TE_B 0}}]]
    set folder [file join $scratch environment]
    pool::prepare $folder $corner [decks::operating_point $description $corner \
        $root/build/extracted/ns_tinv_1.spice "ns_tinv_1 environment" $instances \
        {{let leakage_0 = -i(vvdd_0) * 1.2} {print leakage_0}}]
    set result [dict get [pool::run [dict create run [list $folder leakage_0]]] run]
    restore_environment $saved
    list [lindex $result 0] [expr {[dict get [lindex $result 1] leakage_0] > 0}]
} -result {ok 1}

test char-threads {a run's CPU time stays within a quarter of its wall time} -body {
    set corner [setup::corner $limits slow_1p08V_125C]
    set description [cell::describe $root/cells/topology.tsv $root/build/lef/ns_mux2i_gdi_1.lef ns_mux2i_gdi_1]
    set arc [lindex [arcs::plan $description] 0]
    set instances {}
    set id 0
    foreach load $setup::loads {
        lappend instances [arcs::instance $description $arc [lindex [dict get $arc states] 0] 0 $load $id 0]
        incr id
    }
    set timing [decks::timing 0.0966 11.0 0.003]
    set lines {}
    foreach instance $instances {
        lappend lines {*}[lindex [measure::transient $description $corner $instance $timing] 0]
    }
    set folder [file join $scratch threads]
    pool::prepare $folder $corner [decks::transient $description $corner \
        $root/build/extracted/ns_mux2i_gdi_1.spice "ns_mux2i_gdi_1 threads" $instances $timing $lines]
    set started [clock milliseconds]
    set output [exec sh -c "cd '$folder' && HOME='$folder' ngspice -b -o run.log deck.sp >/dev/null 2>&1; times"]
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]
    set children [lindex [split $output \n] 1]
    regexp {(\d+)m([0-9.]+)s\s+(\d+)m([0-9.]+)s} $children -> user_minutes user system_minutes system
    set cpu [expr {$user_minutes * 60 + $user + $system_minutes * 60 + $system}]
    list [expr {$wall > 1.0}] [expr {$cpu <= 1.25 * $wall}]
} -result {1 1}

cleanupTests
