package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set argv {}
source $root/char/char.tcl
source $root/tests/liberty_text.tcl
set cases $root/tests/cases/char
set limits $root/signoff/nest_slice.limits.toml
set scratch [file join $root build tests input_energy]
file delete -force $scratch
file mkdir $scratch

proc describe {cell} {
    global root
    cell::describe $root/cells/topology.tsv $root/build/lef/$cell.lef $cell
}

proc labels {plan} {
    lmap item $plan {list [lindex $item 0] [cell::label [lindex $item 1]]}
}

proc made_up {inputs function {three_state {}}} {
    set outputs [dict keys $function]
    dict create name ns_case ports [concat $outputs $inputs VDD VSS] inputs $inputs outputs $outputs \
        function $function three_state $three_state area 1.0 drive 1 loads $::setup::loads
}

# side states whose edges leave every output still
test input-still-gdi {each pin of the GDI mux is planned where it cannot reach Y: data pins deselected, S with A0 = A1} -body {
    labels [char::input_energy_plan [describe ns_mux2i_gdi_1]]
} -result {{A0 {A1=0 S=1}} {A0 {A1=1 S=1}} {A1 {A0=0 S=0}} {A1 {A0=1 S=0}} {S {A0=0 A1=0}} {S {A0=1 A1=1}}}

test input-still-mux-select {S of the transmission-gate mux is planned with A0 = A1 only} -body {
    lmap state [cell::still [describe ns_mux2_tg_1] S] {cell::label $state}
} -result {{A0=0 A1=0} {A0=1 A1=1}}

test input-still-tinv {A of ns_tinv_1 is planned only with TE_B high, and TE_B never} -body {
    set description [describe ns_tinv_1]
    list [lmap state [cell::still $description A] {cell::label $state}] [cell::still $description TE_B]
} -result {TE_B=1 {}}

test input-still-moving {a state in which the pin moves the output is not taken} -body {
    set description [made_up {A B} {Y A&B}]
    list [cell::still $description A] [cell::still $description B]
} -result {{{{B 0}}} {{{A 0}}}}

test input-still-either-output {a state that moves either of two outputs is not taken, whichever it moves} -body {
    lmap state [cell::still [made_up {A B C} {X A&C Y B&C}] C] {cell::label $state}
} -result {{A=0 B=0}}

test input-still-three-state {a three-state output may stay off or stay on at one level, but not turn on or off} -body {
    set description [made_up {A B C} {Z B} {Z C}]
    list [lmap state [cell::still $description A] {cell::label $state}] \
        [lmap state [cell::still $description B] {cell::label $state}] [cell::still $description C]
} -result {{{B=0 C=0} {B=0 C=1} {B=1 C=0} {B=1 C=1}} {{A=0 C=1} {A=1 C=1}} {}}

test input-still-garbled {a function that names no input fails} -body {
    cell::still [dict create name ns_case inputs {A B} outputs Y function {Y A&Q} three_state {}] A
} -returnCodes error -result {ns_case: 'A&Q' names a pin that is not an input}

test input-still-none {a cell with no such edge runs no deck} -body {
    set work [file join $scratch none]
    file mkdir $work
    set char::work $work
    list [char::input_energy [made_up A {Y !A}] [setup::corner $limits typ_1p20V_25C] $root/build/extracted/ns_tinv_1.spice $work] \
        [file exists [file join $work input_energy]]
} -result {{} 0}

# step and ramp corners
test input-energy-timing {each deck's step is at most a fifth of its slew and at most 50 ps, with ramp corners off the grid} -body {
    set faults {}
    foreach slew $setup::slews {
        set timing [char::input_energy_timing $slew]
        set step [dict get $timing step]
        if {5 * $step > $slew * 1.0001 || $step > $setup::still_step * 1.0001} {
            lappend faults "$slew: step $step"
        }
        foreach time [list [dict get $timing start] [expr {[dict get $timing start] + [dict get $timing ramp]}]] {
            set fraction [expr {fmod($time / $step, 1.0)}]
            if {$fraction < 0.2 || $fraction > 0.8} {
                lappend faults "$slew: corner at $time"
            }
        }
        if {[dict get $timing interval] < [dict get $timing ramp] + $setup::tail_pad} {
            lappend faults "$slew: interval [dict get $timing interval]"
        }
        set whole [char::input_energy_timing $slew 1]
        if {[dict get $whole interval] < $setup::whole_interval || [dict get $whole step] != $step} {
            lappend faults "$slew: whole window [dict get $whole interval] at [dict get $whole step]"
        }
    }
    set faults
} -result {}

# energy of one edge from its results
set corner [setup::corner $limits typ_1p20V_25C]
set instance [dict create id 0 partner 1 levels {Y 0}]
set whole [char::input_energy_timing 0.0966 1]
set early [char::input_energy_timing 0.0966]

test input-energy-measure {the energy is VDD's charge times vdd, less the mean of both states' standing currents over the window} -body {
    set energy [measure::still_energy $corner $instance $whole {e1_0 -1e-15 b1_0 -1e-10 t1_0 -3e-10 b1_1 -3e-10 l1_0 0.0}]
    lmap key {supply leakage internal moved} {
        set value [dict get $energy $key]
        expr {$key eq "moved" ? $value : [format %.6g $value]}
    }
} -result {1.2 0.0024 1.1976 {}}

test input-energy-measure-order {the leakage is the same whichever state leaks more} -body {
    set first [measure::still_energy $corner $instance $whole {e1_0 -1e-15 b1_0 -3e-10 t1_0 -1e-10 b1_1 -1e-10 l1_0 0.0}]
    set second [measure::still_energy $corner $instance $whole {e1_0 -1e-15 b1_0 -1e-10 t1_0 -3e-10 b1_1 -3e-10 l1_0 0.0}]
    expr {[dict get $first internal] == [dict get $second internal]}
} -result 1

test input-energy-measure-moved {an output just past the settle tolerance has moved, one just inside has not} -body {
    list [dict get [measure::still_energy $corner $instance $whole {e1_0 0 b1_0 0 t1_0 0 b1_1 0 l1_0 0.0241}] moved] \
        [dict get [measure::still_energy $corner $instance $whole {e1_0 0 b1_0 0 t1_0 0 b1_1 0 l1_0 0.0239}] moved]
} -result {Y {}}

test input-energy-measure-missing {a missing partner current fails} -body {
    measure::still_energy $corner $instance $whole {e1_0 -1e-15 b1_0 -1e-10 t1_0 -1e-10 l1_0 0.0}
} -returnCodes error -result {no result b1_1}

test input-energy-measure-garbled {a charge that is not a number fails} -body {
    measure::still_energy $corner $instance $whole {e1_0 nan b1_0 -1e-10 t1_0 -1e-10 b1_1 -1e-10 l1_0 0.0}
} -returnCodes error -result {e1_0 is 'nan', not a number}

test input-energy-measure-no-level {a missing output level fails} -body {
    measure::still_energy $corner $instance $whole {e1_0 -1e-15 b1_0 -1e-10 t1_0 -1e-10 b1_1 -1e-10}
} -returnCodes error -result {no result l1_0}

# a deck that stops at 2.2 ns, its energies read at 2.18 ns and carried on 8.02 ns
set short [dict create start 0.2 stop 2.2 step 0.01 ramp 0.161 interval 2.0]

test input-energy-carried {the last supply current is carried on to the window's end} -body {
    set energy [measure::still_energy $corner $instance $short {e1_0 -1e-15 b1_0 -1e-10 t1_0 -2e-10 b1_1 -1e-10 l1_0 0.0}]
    lmap key {supply leakage internal quiet} {format %.6g [dict get $energy $key]}
} -result {1.20192 0.0012 1.20072 1}

proc quiet {e1 t1 b1} {
    global corner instance short
    dict get [measure::still_energy $corner $instance $short [list e1_0 $e1 b1_0 $b1 t1_0 $t1 b1_1 $b1 l1_0 0.0]] quiet
}

test input-energy-quiet-share {a current that would add just under a hundredth of the charge is quiet, just over is not, above or below the end state's} -body {
    list [quiet -1e-14 -12.4e-9 0] [quiet -1e-14 -12.8e-9 0] [quiet -1e-14 -1.24e-9 -11.64e-9] [quiet -1e-14 -2.1e-10 -13e-9]
} -result {1 0 1 0}

test input-energy-quiet-floor {a charge under 1 fC is held to 0.01 fC: just under is quiet, just over is not} -body {
    list [quiet 0 -1.24e-9 0] [quiet 0 -1.25e-9 0] [quiet 0 1.24e-9 0] [quiet 0 1.25e-9 0]
} -result {1 0 1 0}

test input-energy-quiet-whole {a deck over the whole window carries nothing and is quiet whatever its last current} -body {
    set energy [measure::still_energy $corner $instance $whole {e1_0 -1e-15 b1_0 -1e-10 t1_0 -1e-6 b1_1 -1e-10 l1_0 0.0}]
    lmap key {supply leakage internal quiet} {format %.6g [dict get $energy $key]}
} -result {1.2 0.0012 1.1988 1}

# the outcomes that char::note wrote to runs.log
proc notes {name} {
    set channel [open [file join $::scratch $name runs.log]]
    set notes [lmap line [split [string trim [read $channel]] \n] {lindex [split $line \t] end}]
    close $channel
    lsort -unique $notes
}

# whole runs, with ngspice standing in as a copy of a saved log
proc saved_runs {cell log} {
    saved_runs_of [describe $cell] $log
}

proc saved_runs_of {description log {creeping 0}} {
    global root cases scratch
    set work [file join $scratch [file rootname $log]]
    file delete -force $work
    file mkdir $work
    set char::work $work
    set saved [array get ::env]
    set ::env(NS_SAVED_LOG) $cases/$log
    set ::env(PATH) $cases/bin:$::env(PATH)
    set status [catch {char::input_energy $description [setup::corner $::limits typ_1p20V_25C] \
        $root/build/extracted/ns_tinv_1.spice $work $creeping} result]
    foreach key [array names ::env] {
        if {![dict exists $saved $key]} {
            unset ::env($key)
        }
    }
    array set ::env $saved
    list $status $result
}

test input-energy-stop-failed {a failed measure stops the cell, naming cell, corner, pin, state and slew} -body {
    saved_runs ns_tinv_1 input_energy_failed.log
} -match glob -result {1 {char: ns_tinv_1 typ_1p20V_25C: A energy (TE_B=1) slew 0.0186: no result e1_1: Error: measure  e1_1  integ(INTEG) : out of interval (*/input_energy/slew0/run.log)}}

test input-energy-stop-missing {a result missing from the log stops the cell} -body {
    saved_runs ns_tinv_1 input_energy_missing.log
} -match glob -result {1 {char: ns_tinv_1 typ_1p20V_25C: A energy (TE_B=1) slew 0.0186: no result b1_1 (*)}}

test input-energy-stop-nan {a result that is not a number stops the cell} -body {
    saved_runs ns_tinv_1 input_energy_nan.log
} -match glob -result {1 {char: ns_tinv_1 typ_1p20V_25C: A energy (TE_B=1) slew 0.0186: b1_0 is 'nan', not a number (*)}}

test input-energy-stop-no-time {a log without ngspice's elapsed time stops the cell} -body {
    saved_runs ns_tinv_1 input_energy_no_time.log
} -match glob -result {1 {char: ns_tinv_1 typ_1p20V_25C: input energy slew 0.0186: * gives no elapsed time}}

test input-energy-stop-moved {an output that moved stops the cell, naming pin, edge, state and slew} -body {
    saved_runs ns_mux2i_gdi_1 input_energy_moved.log
} -result {1 {char: ns_mux2i_gdi_1 typ_1p20V_25C: input energy: A1 rise (A0=0 S=0) at slew 0.0186 moved Y}}

test input-energy-runs {a good log gives one run a slew, with its seconds, and a rise and a fall row} -body {
    lassign [saved_runs ns_tinv_1 input_energy_good.log] status runs
    set tables [char::input_energy_tables [describe ns_tinv_1] $corner $runs]
    list $status [lmap run $runs {dict get $run slew}] [lmap run $runs {dict get $run seconds}] [dict keys $tables] \
        [lmap energy [dict get $tables {A {{TE_B 1}}} rise] {format %.4f [dict get $energy internal]}]
} -result {0 {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074} {1.070 1.070 1.070 1.070 1.070 1.070 1.070} {{A {{TE_B 1}}}} {-0.6947 -0.6947 -0.6947 -0.6947 -0.6947 -0.6947 -0.6947}}

test input-energy-runs-stop-early {a quiet deck stops the grid's pad after its ramp} -body {
    lassign [saved_runs_of [made_up {A B} {Y A&B}] input_energy_and.log] status runs
    list $status [lmap run $runs {expr {[dict get $run timing interval] < $setup::window}}]
} -result {0 {1 1 1 1 1 1 1}}

test input-energy-runs-loud {a deck whose current still flows at its stop runs again over the whole window} -body {
    lassign [saved_runs_of [made_up {A B} {Y A&B}] input_energy_and_loud.log] status runs
    list $status [lmap run $runs {expr {[dict get $run timing interval] >= $setup::whole_interval}}] [notes input_energy_and_loud]
} -result {0 {1 1 1 1 1 1 1} {{done in 0.310 s} {whole window: instances 2 still drawing current}}}

test input-energy-runs-creeping {a cell with an arc that creeps runs the whole window at once} -body {
    lassign [saved_runs_of [made_up {A B} {Y A&B}] input_energy_and.log 1] status runs
    list $status [lmap run $runs {expr {[dict get $run timing interval] >= $setup::whole_interval}}] [notes input_energy_and]
} -result {0 {1 1 1 1 1 1 1} {{done in 0.310 s}}}

test input-energy-runs-off {an edge that leaves a three-state output off runs the whole window at once} -body {
    lassign [saved_runs ns_tinv_1 input_energy_good.log] status runs
    list $status [lmap run $runs {expr {[dict get $run timing interval] >= $setup::whole_interval}}] [notes input_energy_good]
} -result {0 {1 1 1 1 1 1 1} {{done in 1.070 s}}}

test input-energy-runs-short {a slew without its run fails, naming pin, state and slew} -body {
    lassign [saved_runs ns_tinv_1 input_energy_good.log] status runs
    char::input_energy_tables [describe ns_tinv_1] $corner [lrange $runs 0 end-1]
} -returnCodes error -result {no rise energy of A (TE_B=1) at slew 2.5074}

# the fragment from saved runs
proc fragment_from {name change} {
    global root scratch
    set build [file join $scratch $name]
    foreach corner {slow_1p08V_125C typ_1p20V_25C} {
        file mkdir [file join $build char ns_tinv_1 $corner]
        foreach file {results.tcl max_capacitance.tsv} {
            file copy -force [file join $root build char ns_tinv_1 $corner $file] [file join $build char ns_tinv_1 $corner]
        }
    }
    set file [file join $build char ns_tinv_1 typ_1p20V_25C results.tcl]
    set channel [open $file]
    set results [lindex [read $channel] 0]
    close $channel
    set results [apply [list results $change] $results]
    set channel [open $file w]
    puts $channel [list $results]
    close $channel
    set saved $char::build
    set char::build $build
    set status [catch {char::fragment ns_tinv_1 typ_1p20V_25C} message]
    set char::build $saved
    list $status $message [file exists [file join $build lib ns_tinv_1.typ_1p20V_25C.lib]]
}

test input-energy-fragment-old {saved runs without input energy stop the fragment, and none is written} -body {
    fragment_from old {lreplace $results 5 5}
} -match glob -result {1 {char: ns_tinv_1 typ_1p20V_25C: saved runs * hold no input energy; characterise the cell again} 0}

test input-energy-fragment-no-index {saved runs whose cell has no load index stop the fragment, and none is written} -body {
    fragment_from no_index {lset results 0 [dict remove [lindex $results 0] loads]}
} -match glob -result {1 {char: ns_tinv_1 typ_1p20V_25C: saved runs * hold no load index; characterise the cell again} 0}

test input-energy-fragment-short {saved input energy short of a slew stops the fragment, and none is written} -body {
    fragment_from short {lreplace $results 5 5 [lrange [lindex $results 5] 0 end-1]}
} -result {1 {char: ns_tinv_1 typ_1p20V_25C: input energy: no rise energy of A (TE_B=1) at slew 2.5074} 0}

test input-energy-fragment-garbled {a saved charge that is not a number stops the fragment, naming pin, edge, state and slew} -body {
    fragment_from garbled {
        set run [lindex $results 5 0]
        dict set run values e1_1 nan
        lset results 5 0 $run
        set results
    }
} -result {1 {char: ns_tinv_1 typ_1p20V_25C: input energy: A fall (TE_B=1) at slew 0.0186: e1_1 is 'nan', not a number} 0}

# the table writer
set still [dict create]
foreach state {{{A0 0} {A1 0}} {{A0 1} {A1 1}}} scale {1 2} {
    foreach direction {rise fall} sign {1 -1} {
        dict set still [list S $state] $direction [lmap value {4.1 3.7 3.8 4.0 4.6 6.1 9.5} {
            dict create internal [expr {$value * $scale * $sign}]}]
    }
}

test input-energy-table {a table over input transition, in pJ} -body {
    liberty::passive_table rise_power passive_POWER_7x1ds1 {0.0041 0.00375 0.00377 0.004 0.00457 0.00612 0.00955} 8
} -result [join [list \
    "        rise_power (passive_POWER_7x1ds1) \{" \
    {          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");} \
    "          values ( \\" \
    "            \"0.0041, 0.00375, 0.00377, 0.004, 0.00457, 0.00612, 0.00955\" \\" \
    {          );} \
    "        \}"] \n]

test input-energy-table-count {a table short of a value fails} -body {
    liberty::passive_table rise_power passive_POWER_7x1ds1 {0.0041 0.00375 0.00377 0.004 0.00457 0.00612} 8
} -returnCodes error -result {rise_power has 6 values for 7 input transitions}

test input-energy-table-garbled {a table value that is not a finite number fails} -body {
    liberty::passive_table fall_power passive_POWER_7x1ds1 {0.0041 0.00375 NaN 0.004 0.00457 0.00612 0.00955} 8
} -returnCodes error -result {liberty: 'NaN' is not a finite number}

test input-energy-groups {a pin gets one group per state, with its when, and rise and fall in pJ} -body {
    set text [join [liberty::input_power S $still 6] \n]
    lmap {argument group} [groups $text internal_power] {
        set rows [list [attribute $group when]]
        foreach table {rise_power fall_power} {
            regexp {values\s*\(\s*\\?\s*"([^"]*)"} [lindex [groups $group $table] 1] -> values
            lappend rows $values
        }
        set rows
    }
} -result {{!A0&!A1 {0.0041, 0.0037, 0.0038, 0.004, 0.0046, 0.0061, 0.0095} {-0.0041, -0.0037, -0.0038, -0.004, -0.0046, -0.0061, -0.0095}} {A0&A1 {0.0082, 0.0074, 0.0076, 0.008, 0.0092, 0.0122, 0.019} {-0.0082, -0.0074, -0.0076, -0.008, -0.0092, -0.0122, -0.019}}}

test input-energy-groups-none {a pin without such a state gets no group} -body {
    liberty::input_power A0 $still 6
} -result {}

test input-energy-groups-no-fall {a state without its fall row fails} -body {
    liberty::input_power S [dict create {S {{A0 0} {A1 0}}} [dict create rise [dict get $still {S {{A0 0} {A1 0}}} rise]]] 6
} -returnCodes error -result {no fall energy of S (A0=0 A1=0)}

test input-energy-header {the header declares the input transition template} -body {
    set header [liberty::header ns_case $corner]
    set found [lmap {name body} [groups $header power_lut_template] {if {$name ne "passive_POWER_7x1ds1"} continue; set body}]
    list [llength $found] [attribute [lindex $found 0] variable_1] [attribute [lindex $found 0] variable_2]
} -result {1 input_transition_time {}}

test input-energy-records {the record gives supply, leakage and internal energy for every edge and slew} -body {
    set lines [split [string trim [char::input_energy_records [dict create {S {{A0 1} {A1 1}}} \
        [dict create rise [lrepeat 7 [dict create supply 1.5 leakage 0.25 internal 1.25]] \
        fall [lrepeat 7 [dict create supply 0.5 leakage 0.25 internal 0.25]]]]]] \n]
    list [llength $lines] [lindex $lines 0] [lindex $lines 1] [lindex $lines end]
} -result [list 15 "pin\tstate\tdirection\tslew\tsupply_fj\tleakage_fj\tinternal_fj" \
    "S\tA0=1 A1=1\trise\t0.0186\t1.5\t0.25\t1.25" "S\tA0=1 A1=1\tfall\t2.5074\t0.5\t0.25\t0.25"]

# the built library
proc pin_groups {file cell} {
    set found {}
    foreach {name body} [groups [read_text $file] cell] {
        if {$name ne $cell} {
            continue
        }
        foreach {pin inner} [groups $body pin] {
            if {[attribute $inner direction] ne "input"} {
                continue
            }
            lappend found $pin [lmap {argument group} [groups $inner internal_power] {attribute $group when}]
        }
    }
    return $found
}

foreach corner_name {typ_1p20V_25C slow_1p08V_125C} {
    test input-energy-built-$corner_name "the merged library at $corner_name has each input's groups by its states" -body {
        set file $root/build/lib/ns_$corner_name.lib
        list [pin_groups $file ns_mux2i_gdi_1] [pin_groups $file ns_mux2_tg_1] [pin_groups $file ns_tinv_1]
    } -result {{A0 {!A1&S A1&S} A1 {!A0&!S A0&!S} S {!A0&!A1 A0&A1}} {A0 {!A1&S A1&S} A1 {!A0&!S A0&!S} S {!A0&!A1 A0&A1}} {A TE_B TE_B {}}}

    test input-energy-sta-$corner_name "OpenSTA reads the merged library at $corner_name without a warning" -body {
        set folder [file join $scratch sta.$corner_name]
        file mkdir $folder
        set script [file join $folder read.tcl]
        set channel [open $script w]
        puts $channel "read_liberty $root/build/lib/ns_$corner_name.lib"
        puts $channel "puts \"cells \[llength \[get_lib_cells ns_$corner_name/*\]\]\""
        close $channel
        set status [catch {exec sta -no_init -no_splash -exit $script 2>@1} output]
        list $status [regexp -all -line {^Warning|^Error} $output] [regexp -inline {cells \d+} $output]
    } -result {0 0 {{cells 6}}}
}

cleanupTests
