package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set argv {}

# CHAR_ROOT names another char folder to test, such as a scratch copy under build/
set char_folder [expr {[info exists ::env(CHAR_ROOT)] ? [file normalize $::env(CHAR_ROOT)] : [file join $root char]}]
source [file join $char_folder char.tcl]
set scratch [file join $root build tests mutants]
file delete -force $scratch
file mkdir $scratch

# a two-instance deck of ns_tinv_1's A to Z arc: Z rises on instance 0 and falls on instance 1
set tinv [dict create name ns_tinv_1 ports {A TE_B Z VDD VSS} inputs {A TE_B} outputs Z \
    function {Z !A} three_state {Z !TE_B}]
set typical [dict create name typ_1p20V_25C process tt vdd 1.2 temp 25 section mos_tt \
    models cornerMOSlv.lib osdi osdi]

proc retry_specs {name} {
    global scratch
    set instances [list \
        [dict create id 0 pin A output Z state {{TE_B 0}} load 0.001 start 1 levels {0 1} partner 1] \
        [dict create id 1 pin A output Z state {{TE_B 0}} load 0.001 start 0 levels {1 0} partner 0]]
    set folder [file join $scratch $name]
    file mkdir $folder
    set char::work $folder
    dict create grid [dict create kind transient slew 0.3294 interval 11.0 step 0.02 \
        instances $instances label "A-Z TE_B=0" folder [file join $folder deck]]
}

# stand-ins for the job pool, so that no ngspice runs: round N reports both output edges as
# lengths in maximum steps of its own deck (edges), and Z of instance 0 at a share of vdd (levels);
# the last entry of each list holds for any later round; tails gives the supply current at the
# end of each round's deck
proc stub_pool {edges levels {tails {-1e-10}}} {
    set ::stub [dict create runs 0 steps {} edges $edges levels $levels tails $tails]
    rename pool::prepare ::saved_prepare
    rename pool::run ::saved_run

    proc pool::prepare {folder corner deck} {
        if {![regexp -line {^\.tran \S+ (\S+)n 0 (\S+)n$} $deck -> stop step]} {
            error "stub: no maximum step in the deck"
        }
        dict lappend ::stub steps $step
        dict lappend ::stub stops $stop
    }

    # a result that the stub does not know reads 0, so that new measures leave these tests alone
    proc pool::run {jobs} {
        dict incr ::stub runs
        set round [dict get $::stub runs]
        set step [lindex [dict get $::stub steps] end]
        set edge [expr {[round_entry [dict get $::stub edges] $round] * $step * 1e-9}]
        set level [expr {[round_entry [dict get $::stub levels] $round] * [dict get $::typical vdd]}]
        set results [dict create]
        dict for {key job} $jobs {
            set values [dict create]
            foreach name [lindex $job 1] {
                switch -glob -- $name {
                    l1_0 {set value $level}
                    l1_* {set value 0.0}
                    s1_* {set value $edge}
                    d1_* {set value 5e-11}
                    w1_* {set value 3e-9}
                    b1_* {set value -1e-10}
                    t1_* {set value [round_entry [dict get $::stub tails] $round]}
                    qb1_* - ib1_* {set value -2.0}
                    default {set value 0.0}
                }
                dict set values $name $value
            }
            dict set results $key [list ok $values]
        }
        return $results
    }
}

proc round_entry {list round} {
    lindex $list [expr {min($round, [llength $list]) - 1}]
}

proc restore_pool {} {
    rename pool::prepare {}
    rename pool::run {}
    rename ::saved_prepare pool::prepare
    rename ::saved_run pool::run
}

# the rounds that char::note wrote to runs.log
proc noted_rounds {} {
    set file [file join $char::work runs.log]
    if {![file isfile $file]} {
        return {}
    }
    set channel [open $file r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    lmap line $lines {lindex [split $line \t] 0}
}

proc count_to {last} {
    set numbers {}
    for {set number 1} {$number <= $last} {incr number} {
        lappend numbers $number
    }
    return $numbers
}

proc repeat {count value} {
    if {$count <= 0} {
        return {}
    }
    lrepeat $count $value
}

# finer-step retries
test retry-finer-past-limit {an edge faster than five steps in every round stops the cell after char::rounds rounds} -setup {
    stub_pool {4.9} {1}
} -body {
    set specs [retry_specs finer_past]
    set status [catch {char::transients $tinv $typical netlist.spice $specs} message]
    set named [regexp {^char: ns_tinv_1 typ_1p20V_25C: A-Z TE_B=0: step (\S+) ns is over a fifth of a \S+ ns edge$} \
        $message -> step]
    set last [lindex [dict get $::stub steps] end]
    list $status [dict get $::stub runs] $named [expr {$named && abs($step - $last) <= 1e-6 * $last}] [noted_rounds]
} -cleanup {
    restore_pool
} -result [list 1 $char::rounds 1 1 [count_to [expr {$char::rounds - 1}]]]

test retry-finer-inside-limit {an edge that is fine on the last allowed round finishes} -setup {
    stub_pool [concat [repeat [expr {$char::rounds - 1}] 4.9] 5.0] {1}
} -body {
    set specs [retry_specs finer_inside]
    set status [catch {char::transients $tinv $typical netlist.spice $specs} done]
    list $status [dict get $::stub runs] [dict keys $done] [noted_rounds]
} -cleanup {
    restore_pool
} -result [list 0 $char::rounds grid [count_to $char::rounds]]

test retry-finer-five-steps {an edge of exactly five steps needs no finer step} -setup {
    stub_pool {5.0} {1}
} -body {
    set specs [retry_specs finer_five]
    set status [catch {char::transients $tinv $typical netlist.spice $specs} done]
    list $status [dict get $::stub runs] [dict keys $done]
} -cleanup {
    restore_pool
} -result {0 1 grid}

test retry-finer-just-under-five {an edge a little under five steps runs again with a finer step} -setup {
    stub_pool {4.99 5.0} {1}
} -body {
    set specs [retry_specs finer_just_under]
    set status [catch {char::transients $tinv $typical netlist.spice $specs} done]
    set steps [dict get $::stub steps]
    list $status [dict get $::stub runs] [expr {[lindex $steps 1] < [lindex $steps 0]}]
} -cleanup {
    restore_pool
} -result {0 2 1}

# longer-interval retries
test retry-longer-past-limit {an output that never settles stops the cell after char::rounds rounds, naming its point} -setup {
    stub_pool {6.0} {0.5}
} -body {
    set specs [retry_specs longer_past]
    set status [catch {char::transients $tinv $typical netlist.spice $specs} message]
    list $status [dict get $::stub runs] \
        [string match "char: ns_tinv_1 typ_1p20V_25C: A-Z TE_B=0 slew 0.3294 load 0.001 (TE_B=0): output not settled within *ns" $message] \
        [noted_rounds]
} -cleanup {
    restore_pool
} -result [list 1 $char::rounds 1 [count_to [expr {$char::rounds - 1}]]]

test retry-longer-inside-limit {an output that settles on the last allowed round finishes} -setup {
    stub_pool {6.0} [concat [repeat [expr {$char::rounds - 1}] 0.5] 1.0]
} -body {
    set specs [retry_specs longer_inside]
    set status [catch {char::transients $tinv $typical netlist.spice $specs} done]
    list $status [dict get $::stub runs] [dict keys $done] [noted_rounds]
} -cleanup {
    restore_pool
} -result [list 0 $char::rounds grid [count_to $char::rounds]]

# energies of one edge over the 10 ns window; integrator readings in fC and fJ, currents in A
set edge_timing [dict create start 1.0 stop 12.0 step 0.005 ramp 0.161 interval 11.0]
set edge_values [dict create \
    d1_0 4e-11 s1_0 6e-11 w1_0 1.3e-9 l1_0 1.2 b1_0 -0.4e-6 qa1_0 0.0 qb1_0 -40.0 ia1_0 0.0 ib1_0 -6.0 p1_0 0.0 t1_0 -0.45e-6 \
    d1_1 3e-11 s1_1 5e-11 w1_1 1.2e-9 l1_1 0.0 b1_1 -0.6e-6 qa1_1 0.0 qb1_1 -12.0 ia1_1 0.0 ib1_1 -3.0 p1_1 0.0 t1_1 -0.65e-6 \
    d1_2 9e-11 s1_2 2e-10 w1_2 1.6e-9 l1_2 1.2 b1_2 -0.4e-6 qa1_2 0.0 qb1_2 -40.0 ia1_2 0.0 ib1_2 -40.0 p1_2 0.0 t1_2 -0.45e-6]

proc edge_energies {instance} {
    set edge [measure::edge $::tinv $::typical $instance $::edge_timing $::edge_values]
    list [dict get $edge direction] {*}[lmap key {supply internal every_source} {format %.4f [dict get $edge $key]}]
}

# leakage (0.4 + 0.6) / 2 = 0.5 uA, or 5 fC over the window, so 40 fC drawn leaves 35 fC (42 fJ);
# VDD delivers all of 0.02 pF * 1.2 V = 24 fC, so internal is 42 - 28.8 fJ and every source 42 + 6 - 28.8 fJ
test edge-window-rise {a rising edge takes leakage over the whole window and the load's whole CV^2 out} -body {
    edge_energies [dict create id 0 load 0.02 levels {0 1} partner 1]
} -result {rise 42.0000 13.2000 19.2000}

# 12 fC less 5 fC leaves 7 fC (8.4 fJ), with no share of the load on a falling output
test edge-window-fall {a falling edge takes leakage over the whole window out and none of the load} -body {
    edge_energies [dict create id 1 load 0.02 levels {1 0} partner 0]
} -result {fall 8.4000 8.4000 11.4000}

# 35 fC from VDD into 0.05 pF * 1.2 V = 60 fC: VDD's share is 35/60 of 72 fJ, which leaves no internal
# energy, and every source is 42 + 40 - 72 fJ
test edge-window-share {a load charged partly from the data driver takes only VDD's share of CV^2 out} -body {
    edge_energies [dict create id 2 load 0.05 levels {0 1} partner 1]
} -result {rise 42.0000 0.0000 10.0000}

test edge-partner-missing {an edge whose partner has no leakage reading fails} -body {
    measure::edge $tinv $typical [dict create id 0 load 0.02 levels {0 1} partner 7] $edge_timing $edge_values
} -returnCodes error -match glob -result {*b1_7*}

# the point that a failed result names; a compare deck of ns_mux2i_gdi_1's S arc has two states at two loads
set compare [dict create slew 0.3294 instances {}]
foreach state {{{A0 1} {A1 0}} {{A0 0} {A1 1}}} first {0 4} {
    foreach load {0.001 0.3} id [list $first [expr {$first + 2}]] {
        dict lappend compare instances [dict create id $id state $state load $load] \
            [dict create id [expr {$id + 1}] state $state load $load]
    }
}
set grid [dict create slew 0.0966 instances {}]
foreach load $setup::loads id {0 2 4 6 8 10 12} {
    dict lappend grid instances [dict create id $id state {{S 0}} load $load] \
        [dict create id [expr {$id + 1}] state {{S 0}} load $load]
}

test point-instance {a failed measure names the load and state of its own instance} -body {
    list [char::point $compare "no result s1_6: Error: measure  s1_6  trig(TRIG) : out of interval"] \
        [char::point $compare "no result d1_3: Error: measure  d1_3  trig(TRIG) : out of interval"]
} -result {{ slew 0.3294 load 0.3 (A0=0 A1=1)} { slew 0.3294 load 0.3 (A0=1 A1=0)}}

test point-instance-first {a failure of the first instance names it and no other} -body {
    char::point $compare "l1_0 is 'nan', not a number"
} -result { slew 0.3294 load 0.001 (A0=1 A1=0)}

test point-two-digits {instance 12 is not taken for instance 1} -body {
    list [char::point $grid "no result w1_12: Error: measure  w1_12  when : out of interval"] \
        [char::point $grid "no result w1_1: Error: measure  w1_1  when : out of interval"]
} -result {{ slew 0.0966 load 0.3 (S=0)} { slew 0.0966 load 0.001 (S=0)}}

test point-no-number {a failure that names no instance gives the slew alone} -body {
    char::point $compare {run aborted: doAnalyses: TRAN:  Timestep too small; time = 2.09502e-08, timestep = 1.25e-22: trouble with node "vs#branch"}
} -result { slew 0.3294}

test point-unknown-instance {a failure naming an instance that the deck lacks gives the slew alone} -body {
    char::point $compare "no result s1_9"
} -result { slew 0.3294}

test point-leakage {a failed leakage result names its own input state} -body {
    set leakage [dict create slew - instances [list [dict create id 0 state {{A 0} {TE_B 0}}] \
        [dict create id 1 state {{A 0} {TE_B 1}}] [dict create id 2 state {{A 1} {TE_B 0}}]]]
    char::point $leakage "leakage_2 is 'nan', not a number"
} -result { slew - (A=1 TE_B=0)}


# a light compare deck that stops soon after its edge
proc creep_specs {name check} {
    set specs [retry_specs $name]
    dict set specs grid interval 3.0
    if {$check} {
        dict set specs grid creep_check 1
    }
    return $specs
}

test creep-whole-window {a compare deck whose supply current would still creep at its stop runs again over the whole window} -setup {
    stub_pool {6.0} {1.0} {-1e-6 -1e-10}
} -body {
    set status [catch {char::transients $tinv $typical netlist.spice [creep_specs creep 1]} done]
    list $status [dict get $::stub runs] [lmap stop [dict get $::stub stops] {expr {$stop >= $setup::whole_interval}}] \
        [noted_rounds] [expr {[dict get $done grid] ne ""}]
} -cleanup {
    restore_pool
} -result {0 2 {0 1} {1 2} 1}

test creep-quiet {a compare deck whose current at its stop is the end state's finishes there} -setup {
    stub_pool {6.0} {1.0} {-1e-10}
} -body {
    set status [catch {char::transients $tinv $typical netlist.spice [creep_specs quiet 1]} done]
    list $status [dict get $::stub runs] [lmap stop [dict get $::stub stops] {expr {$stop >= $setup::whole_interval}}]
} -cleanup {
    restore_pool
} -result {0 1 0}

test creep-unchecked {a grid deck is not judged for creep, only for the quiet test where it carries its current} -setup {
    stub_pool {6.0} {1.0} {-1e-6 -1e-10}
} -body {
    set status [catch {char::transients $tinv $typical netlist.spice [creep_specs unchecked 0]} done]
    list $status [dict get $::stub runs]
} -cleanup {
    restore_pool
} -result {0 1}

test creep-past-limit {a deck that first creeps on the last allowed round, after finer steps, stops the cell, naming its point} -setup {
    stub_pool {4.0 4.0 4.0 6.0} {1.0} {-1e-10 -1e-10 -1e-10 -1e-6}
} -body {
    set specs [creep_specs limit 1]
    set status [catch {char::transients $tinv $typical netlist.spice $specs} message]
    list $status [dict get $::stub runs] [string match "*A-Z TE_B=0 slew 0.3294 load 0.001 (TE_B=0): supply current still creeping*" $message]
} -cleanup {
    restore_pool
} -result [list 1 $char::rounds 1]

cleanupTests
