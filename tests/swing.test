package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/benches/swing.tcl
source $root/tests/swing_run.tcl
set table $root/cells/topology.tsv
set cases $root/tests/cases/swing
set runs $root/build/swing_test
file delete -force $runs

set gdi [swing::description $table ns_mux2i_gdi_1]
set corner [swing_run::corner slow_1p08V_125C]

# levels meant
test swing-meant-inverting {the GDI mux is meant as the complement of the selected input} -body {
    swing::meant $gdi
} -result {{0 Y 1} {1 Y 1} {2 Y 1} {3 Y 0} {4 Y 0} {5 Y 1} {6 Y 0} {7 Y 0}}

test swing-meant-non-inverting {the transmission-gate mux is meant as the selected input} -body {
    swing::meant [swing::description $table ns_mux2_tg_1]
} -result {{0 X 0} {1 X 0} {2 X 0} {3 X 1} {4 X 1} {5 X 0} {6 X 1} {7 X 1}}

test swing-meant-two-outputs {every output of a vector is read} -body {
    lrange [swing::meant [swing::description $cases/topology.tsv two_outputs]] 4 7
} -result {{2 X 0} {2 X_N 1} {3 X 1} {3 X_N 0}}

test swing-meant-three-state {a three-state output is not read while off} -body {
    swing::meant [swing::description $cases/topology.tsv three_state]
} -result {{0 Z 1} {2 Z 0}}

test swing-meant-no-row {a cell without a row in the table fails} -body {
    swing::description $cases/topology.tsv ns_mux2i_gdi_1
} -returnCodes error -match glob -result {*topology.tsv: no row for ns_mux2i_gdi_1}

# highest 0 and lowest 1
test swing-figures-ascending {the highest 0 and the lowest 1 are kept, readings rising} -body {
    swing::figures {{0 0.01} {0 0.03} {1 0.97} {1 0.99}} 1.0
} -result {low_pct 3.0 high_pct 97.0}

test swing-figures-descending {the highest 0 and the lowest 1 are kept, readings falling} -body {
    swing::figures {{1 0.99} {1 0.97} {0 0.03} {0 0.01}} 1.0
} -result {low_pct 3.0 high_pct 97.0}

test swing-figures-supply {levels are in % of the supply} -body {
    dict map {name value} [swing::figures {{0 0.054} {1 1.026}} 1.08] {format %.3f $value}
} -result {low_pct 5.000 high_pct 95.000}

test swing-figures-no-zero {a run with no level meant as 0 fails} -body {
    swing::figures {{1 0.99} {1 0.97}} 1.0
} -returnCodes error -result {no output is meant as 0}

test swing-figures-no-one {a run with no level meant as 1 fails} -body {
    swing::figures {{0 0.01}} 1.0
} -returnCodes error -result {no output is meant as 1}

test swing-figures-not-number {a reading that is not a number fails} -body {
    swing::figures {{0 nan} {1 0.99}} 1.0
} -returnCodes error -result {reading 'nan' is not a number}

test swing-figures-no-supply {a supply of zero fails} -body {
    swing::figures {{0 0.01} {1 0.99}} 0
} -returnCodes error -result {supply '0' is not a positive number}

# readings from the log
test swing-readings {every reading and the supply are read from the log} -body {
    lassign [swing::readings $cases/good.log $gdi] levels supply
    set figures [dict map {name value} [swing::figures $levels $supply] {format %.4f $value}]
    list $supply [lindex $levels 0] [lindex $levels 3] $figures
} -result {1.080000e+00 {1 1.078736e+00} {0 4.612442e-04} {low_pct 0.0427 high_pct 99.8830}}

test swing-readings-aborted {an aborted run fails whatever it printed} -body {
    swing::readings $cases/aborted.log $gdi
} -returnCodes error -match glob -result {*aborted.log: run aborted: *Timestep too small*}

test swing-readings-garbled {a reading that is not a number fails} -body {
    swing::readings $cases/garbled.log $gdi
} -returnCodes error -match glob -result {*garbled.log: level_y_3 is '4.6124-04', not a number}

test swing-readings-missing {a missing reading fails} -body {
    swing::readings $cases/missing.log $gdi
} -returnCodes error -match glob -result {*missing.log: no result level_y_5}

test swing-readings-error {an error line in the log fails} -body {
    swing::readings $cases/error.log $gdi
} -returnCodes error -match glob -result {*error.log: run aborted: Error: unknown subckt*}

test swing-readings-no-log {a missing log fails} -body {
    swing::readings $cases/no_such.log $gdi
} -returnCodes error -match glob -result {*no_such.log: no log *}

# the deck
set deck [swing::deck $gdi $cases/header.spice $cases/cells.spice]

test swing-deck-includes {the deck includes the header and the netlist} -body {
    list [regexp -line "^\\.include '$cases/header.spice'\$" $deck] \
        [regexp -line "^\\.include '$cases/cells.spice'\$" $deck]
} -result {1 1}

test swing-deck-loads {four inverters load each output, joined by port name} -body {
    regexp -all -inline -line {^xload.*$} $deck
} -result {{xload_y_1 y load_y_1 vss vdd sg13g2_inv_1} {xload_y_2 y load_y_2 vss vdd sg13g2_inv_1} {xload_y_3 y load_y_3 vss vdd sg13g2_inv_1} {xload_y_4 y load_y_4 vss vdd sg13g2_inv_1}}

test swing-deck-cell {the cell's ports are read across a continuation line} -body {
    regexp -inline -line {^xdut.*$} $deck
} -result {{xdut y a0 a1 s vdd vss ns_mux2i_gdi_1}}

test swing-deck-vectors {each input holds its vector for 20 ns, the operating point at the last vector} -body {
    regexp -line {^vs s 0 pwl\((.*)\)$} $deck -> points
    set levels {}
    foreach {time level} $points {
        lappend levels [expr {$level ne "0"}]
    }
    set times [lmap {time level} $points {string trimright $time n}]
    list [lrange $levels 0 5] [format %.3f [expr {[lindex $times 4] - [lindex $times 2]}]]
} -result {{1 1 0 0 1 1} 20.000}

test swing-deck-readings {each output is read one step before the next edge} -body {
    regexp -all -inline -line {^\.meas tran level_\S+ find v\(y\) at=\S+$} $deck
} -result {{.meas tran level_y_0 find v(y) at=20.99n} {.meas tran level_y_1 find v(y) at=40.99n} {.meas tran level_y_2 find v(y) at=60.99n} {.meas tran level_y_3 find v(y) at=80.99n} {.meas tran level_y_4 find v(y) at=100.99n} {.meas tran level_y_5 find v(y) at=120.99n} {.meas tran level_y_6 find v(y) at=140.99n} {.meas tran level_y_7 find v(y) at=160.99n}}

# PSP runs were seen to abort at corners on the step grid
test swing-deck-off-grid {the transient has a maximum step and every corner sits off its grid} -body {
    regexp -line {^\.tran \S+ \S+ 0 ([0-9.]+)n$} $deck -> step
    set near {}
    foreach {whole time} [regexp -all -inline {([0-9.]+)n} [join [regexp -all -inline -line {^v[a-z0-9_]+ \S+ 0 pwl.*$} $deck]]] {
        set fraction [expr {fmod($time / $step, 1.0)}]
        if {$fraction < 0.2 || $fraction > 0.8} {
            lappend near $time
        }
    }
    list $step $near
} -result {0.02 {}}

test swing-deck-wrong-ports {a netlist whose cell lacks a pin of the table fails} -body {
    swing::deck $gdi $cases/header.spice $cases/wrong_ports.spice
} -returnCodes error -match glob -result {*wrong_ports.spice: ns_mux2i_gdi_1 has ports Y A0 A1 VDD VSS, the topology table gives *}

test swing-deck-no-inverter {a netlist without the load inverter fails} -body {
    swing::deck $gdi $cases/header.spice $cases/no_inverter.spice
} -returnCodes error -match glob -result {*no_inverter.spice: no .subckt sg13g2_inv_1}

test swing-deck-step {a hold that is not a whole number of steps fails} -setup {
    set swing::step 0.03
} -body {
    swing::timing 8
} -cleanup {
    set swing::step 0.02
} -returnCodes error -match glob -result {a hold of 20.0 ns is not a whole number of *}

# the command
set environment [swing_run::prepare $runs/gdi $corner $root/build/extracted/ns_mux2i_gdi_1.spice]

test swing-command-no-header {a missing header fails and prints no figure} -body {
    swing_run::bench $root ns_mux2i_gdi_1 [dict replace $environment SIGNOFF_HEADER $runs/no_such.spice] $runs/no_header
} -match glob -result {1 {} {swing: *no_such.spice: missing}}

test swing-command-no-netlist {a missing netlist fails and prints no figure} -body {
    swing_run::bench $root ns_mux2i_gdi_1 [dict replace $environment SIGNOFF_NETLIST $runs/no_such.spice] $runs/no_netlist
} -match glob -result {1 {} {swing: *no_such.spice: missing}}

test swing-command-no-folder {a run without its work folder fails} -body {
    swing_run::bench $root ns_mux2i_gdi_1 [dict remove $environment SIGNOFF_DIR] $runs/no_folder
} -result {1 {} {swing: SIGNOFF_DIR is not set}}

test swing-command-no-cell {a run without a cell fails} -body {
    swing_run::bench $root {} $environment $runs/no_cell
} -result {1 {} {swing: usage: tclsh benches/swing.tcl CELL}}

test swing-command-nokit {a header whose model library is not on this machine fails} -body {
    lassign [swing_run::bench $root ns_mux2i_gdi_1 [dict replace $environment \
        SIGNOFF_HEADER $cases/nokit_header.spice SIGNOFF_DIR $runs/nokit/run] $runs/nokit] status output errors
    list $status $output [string match "swing: *" $errors]
} -result {1 {} 1}

# the same two readings from a separately written deck: Y after every input falls from 1, which
# is vector 0 entered from vector 7, and Y after S rises with A0 low and A1 high, which is vector 3
proc hand_levels {} {
    global corner runs cases environment hand_levels
    if {![info exists hand_levels]} {
        set folder $runs/hand
        file mkdir $folder
        pool::spiceinit $folder $corner
        set start 2.01
        swing_run::write $folder/deck.sp [string map [list \
            @models@ [dict get $corner models] @section@ [dict get $corner section] \
            @netlist@ [dict get $environment SIGNOFF_NETLIST] @temperature@ [dict get $corner temp] \
            @vdd@ [dict get $corner vdd] @edge_start@ $start @edge_end@ [expr {$start + 0.16}] \
            @read@ [expr {$start + 20.0}] @half_read@ [expr {$start + 10.0}] @stop@ [expr {$start + 20.5}] \
        ] [swing_run::read_text $cases/crosscheck_gdi.sp]]
        set here [pwd]
        cd $folder
        try {
            set status [catch {exec env HOME=$folder ngspice -b deck.sp >& run.log} problem]
        } finally {
            cd $here
        }
        if {$status} {
            error "$folder: ngspice failed: $problem"
        }
        lassign [pool::read_log $folder/run.log {high_level low_level high_level_half low_level_half}] outcome values
        if {$outcome ne "ok"} {
            error "$folder: $values"
        }
        set hand_levels [dict map {name volts} $values {expr {100.0 * $volts / [dict get $corner vdd]}}]
    }
    return $hand_levels
}

proc bench_figures {} {
    global root runs environment bench_figures
    if {![info exists bench_figures]} {
        lassign [swing_run::bench $root ns_mux2i_gdi_1 $environment $runs/gdi] status output errors
        if {$status} {
            error "swing.tcl failed: $errors"
        }
        set bench_figures [swing_run::figures $output]
    }
    return $bench_figures
}

# within 5 % of the distance to the nearer rail, or 0.001 % of vdd where that is larger
proc agrees {hand bench} {
    set band [expr {max(0.05 * min(abs($hand), abs(100.0 - $hand)), 0.001)}]
    expr {abs($bench - $hand) <= $band}
}

test swing-agrees-band {agreement holds just inside 5 % of the distance to the rail and not just past it} -body {
    list [agrees 0.04 0.0419] [agrees 0.04 0.0421] [agrees 99.8 99.8099] [agrees 99.8 99.7899]
} -result {1 0 1 0}

test swing-agrees-floor {near a rail the band is 0.001 % of vdd} -body {
    list [agrees 0.01 0.0109] [agrees 0.01 0.0111] [agrees 99.99 99.9891] [agrees 99.99 99.9889]
} -result {1 0 1 0}

test swing-command-figures {a run prints exactly the two figures} -body {
    lsort [dict keys [bench_figures]]
} -result {high_pct low_pct}

test swing-crosscheck-high {the lowest 1 agrees with the separate deck} -body {
    set hand [dict get [hand_levels] high_level]
    set figure [dict get [bench_figures] high_pct]
    puts [format "crosscheck high: deck %.4f %%, bench %.4f %%" $hand $figure]
    agrees $hand $figure
} -result 1

test swing-crosscheck-low {the highest 0 agrees with the separate deck} -body {
    set hand [dict get [hand_levels] low_level]
    set figure [dict get [bench_figures] low_pct]
    puts [format "crosscheck low: deck %.5f %%, bench %.5f %%" $hand $figure]
    agrees $hand $figure
} -result 1

test swing-crosscheck-swapped {each figure disagrees with the deck's other level} -body {
    list [agrees [dict get [hand_levels] high_level] [dict get [bench_figures] low_pct]] \
        [agrees [dict get [hand_levels] low_level] [dict get [bench_figures] high_pct]]
} -result {0 0}

# the node creeps on, so levels read 10 ns after the edge differ from those at 20 ns by about two
test swing-crosscheck-half-hold {the figures disagree with levels read after half the hold} -body {
    list [agrees [dict get [hand_levels] high_level_half] [dict get [bench_figures] high_pct]] \
        [agrees [dict get [hand_levels] low_level_half] [dict get [bench_figures] low_pct]]
} -result {0 0}

cleanupTests
