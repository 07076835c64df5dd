package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set argv {}
source $root/benches/driven.tcl
set cases $root/tests/cases/driven
source $root/tests/liberty_text.tcl
set kit $env(PDK_ROOT)/ihp-sg13g2
set scratch [file join $root build tests driven]
file delete -force $scratch
file mkdir $scratch

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path: missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# two small functions, described as cell::describe would
set mux [dict create name ns_case_mux ports {Y A0 A1 S VDD VSS} inputs {A0 A1 S} outputs Y \
    function {Y {!((!S&A0)|(S&A1))}} three_state {}]
set xor [dict create name ns_case_xor ports {Y A B VDD VSS} inputs {A B} outputs Y \
    function {Y A^B} three_state {}]

proc summary {points} {
    lmap point $points {
        list [dict get $point pin] [dict get $point input] [cell::label [dict get $point state]] [dict get $point direction]
    }
}

# held states of one pin's points, as Liberty conditions
proc held {points pin} {
    lsort -unique [lmap point $points {
        if {[dict get $point pin] ne $pin} continue
        cell::when [dict get $point state]
    }]
}

proc conditions {liberty output pin} {
    lsort -unique [lmap timing [dict get $liberty $output timings] {
        if {[lindex $timing 0] ne $pin} continue
        lindex $timing 1
    }]
}

# the points of one pin in one side state, numbered from 0
proc pick {points pin state} {
    set picked {}
    foreach point $points {
        if {[dict get $point pin] eq $pin && [dict get $point state] eq $state} {
            dict set point id [llength $picked]
            lappend picked $point
        }
    }
    return $picked
}

# loads
test driven-loads-between {max_capacitance between index points adds itself to the two below} -body {
    driven::loads 0.029728
} -result {0.001 0.0234 0.029728}

test driven-loads-just-past {max_capacitance just past an index point keeps that point} -body {
    driven::loads 0.02341
} -result {0.001 0.0234 0.02341}

test driven-loads-on-point {max_capacitance on an index point takes the one below it} -body {
    list [driven::loads 0.0234] [driven::loads 0.3]
} -result {{0.001 0.0122 0.0234} {0.001 0.18 0.3}}

test driven-loads-none {max_capacitance at the lightest load or garbled fails} -body {
    list [catch {driven::loads 0.001} one] $one [catch {driven::loads 0.03pf} two] $two
} -result {1 {max_capacitance '0.001' leaves no load above 0.001 pF} 1 {max_capacitance '0.03pf' leaves no load above 0.001 pF}}

# points of small functions against their when arcs
test driven-points-mux {every data pin moves with the select set, and S in both data states} -body {
    summary [driven::points $mux 0.001]
} -result {{A0 rise {A1=0 S=0} fall} {A0 fall {A1=0 S=0} rise} {A0 rise {A1=1 S=0} fall} {A0 fall {A1=1 S=0} rise}\
    {A1 rise {A0=0 S=1} fall} {A1 fall {A0=0 S=1} rise} {A1 rise {A0=1 S=1} fall} {A1 fall {A0=1 S=1} rise}\
    {S rise {A0=0 A1=1} fall} {S fall {A0=0 A1=1} rise} {S rise {A0=1 A1=0} rise} {S fall {A0=1 A1=0} fall}}

test driven-points-mux-when {the held pins of S are the states that the Liberty's when arcs name} -body {
    set liberty [driven::liberty_cell $cases/mux_when.lib ns_case_mux Y]
    set points [driven::points $mux 0.001]
    list [expr {[held $points S] eq [conditions $liberty Y S]}] [held $points S] \
        [driven::check_arcs $points $liberty]
} -result {1 {!A0&A1 A0&!A1} 12}

test driven-points-xor {an exclusive or moves each pin in both states of the other, as its when arcs name} -body {
    set liberty [driven::liberty_cell $cases/xor_when.lib ns_case_xor Y]
    set points [driven::points $xor 0.001]
    list [summary $points] [expr {[held $points A] eq [conditions $liberty Y A]}] \
        [expr {[held $points B] eq [conditions $liberty Y B]}] [driven::check_arcs $points $liberty]
} -result {{{A rise B=0 rise} {A fall B=0 fall} {A rise B=1 fall} {A fall B=1 rise}\
    {B rise A=0 rise} {B fall A=0 fall} {B rise A=1 fall} {B fall A=1 rise}} 1 1 8}

test driven-points-loads {each edge is taken at every load, in one deck for its pin and state} -body {
    set points [driven::points $mux {0.001 0.0234 0.029728}]
    list [llength $points] [lsort -unique [lmap point $points {dict get $point group}]] \
        [lmap point [lrange $points 0 2] {dict get $point load}]
} -result {36 {0 1 2 3 4 5} {0.001 0.0234 0.029728}}

test driven-points-three-state {a three-state arc is refused} -body {
    driven::points [dict create name ns_case_tinv ports {Z A TE_B VDD VSS} inputs {A TE_B} outputs Z \
        function {Z !A} three_state {Z TE_B}] 0.001
} -returnCodes error -match glob -result {ns_case_tinv: TE_B-Z is a three_state arc*}

test driven-arcs-unconditional {a select arc without when fails where the plan has one} -body {
    driven::check_arcs [driven::points $mux 0.001] [driven::liberty_cell $cases/select_unconditional.lib ns_case_mux Y]
} -returnCodes error -result {S to Y with A0=0 A1=1: the Liberty arc has when '', the plan '!A0&A1'}

test driven-arcs-wrong-when {a state that no when arc holds in fails} -body {
    driven::check_arcs [driven::points $mux 0.001] [driven::liberty_cell $cases/select_wrong_when.lib ns_case_mux Y]
} -returnCodes error -result {S to Y with A0=1 A1=0: the Liberty has 0 arcs that hold, not one}

# Liberty reading
test driven-liberty-read {max_capacitance and the timing groups of the output are read} -body {
    driven::liberty_cell $cases/mux_when.lib ns_case_mux Y
} -result {Y {max_capacitance 0.029728 timings {{A0 {}} {A1 {}} {S !A0&A1} {S A0&!A1}}}}

test driven-liberty-missing {a missing Liberty fails} -body {
    driven::liberty_cell $cases/no_such.lib ns_case_mux Y
} -returnCodes error -match glob -result {*no_such.lib: missing}

test driven-liberty-no-cell {a cell that the Liberty lacks fails} -body {
    driven::liberty_cell $cases/mux_when.lib ns_mux2i_gdi_1 Y
} -returnCodes error -match glob -result {*: 0 cell groups for ns_mux2i_gdi_1}

test driven-liberty-no-limit {an output without max_capacitance fails} -body {
    driven::liberty_cell $cases/no_max_capacitance.lib ns_case_mux Y
} -returnCodes error -match glob -result {*: ns_case_mux/Y has no max_capacitance}

test driven-liberty-garbled-limit {a max_capacitance that is not a number fails} -body {
    driven::liberty_cell $cases/garbled_max_capacitance.lib ns_case_mux Y
} -returnCodes error -match glob -result {*: ns_case_mux/Y has no max_capacitance}

test driven-liberty-unclosed {a group that is not closed fails} -body {
    driven::liberty_cell $cases/unclosed.lib ns_case_mux Y
} -returnCodes error -match glob -result {*group * is not closed}

# the figure
test driven-worst-order {the largest size wins whichever order and sign} -body {
    list [driven::worst {a 3.0 b -7.5}] [driven::worst {a -7.5 b 3.0}] \
        [driven::worst {a 7.5 b -3.0}] [driven::worst {a -3.0 b 7.5}]
} -result {{b 7.5} {a 7.5} {a 7.5} {b 7.5}}

test driven-worst-garbled {an error that is not a number, or none, fails} -body {
    list [catch {driven::worst {a 3.0 b x}} one] $one [catch {driven::worst {a nan b 3.0}} two] $two \
        [catch {driven::worst {}} three] $three
} -result {1 {point b: error 'x' is not a number} 1 {point a: error 'nan' is not a number} 1 {no points}}

test driven-errors-sign {the error is signed, in % of OpenSTA's delay, either side of 10} -body {
    lmap {id value} [driven::errors {0 1.1001 1 0.8999 2 1.0999} {0 1.0 1 1.0 2 1.0}] {format %.2f $value}
} -result {10.01 -10.01 9.99}

test driven-errors-missing {a point without a simulated delay, or a delay that is not positive, fails} -body {
    list [catch {driven::errors {0 1.0} {0 1.0 1 1.0}} one] $one \
        [catch {driven::errors {0 1.0} {0 0}} two] $two \
        [catch {driven::errors {0 nan} {0 1.0}} three] $three
} -result {1 {point 1 has no simulated delay} 1 {point 0: OpenSTA delay 0 is not positive} 1 {point 0: delay 'nan' is not a number}}

test driven-step {a step of more than a fifth of the fastest edge is too coarse} -body {
    list [driven::fine_enough 0.004 0.02] [driven::fine_enough 0.004 0.0199]
} -result {1 0}

# OpenSTA's report
set sta_points [list \
    [dict create id 0 pin S input rise output Y direction rise state {{A0 1} {A1 0}} load 0.001] \
    [dict create id 1 pin S input fall output Y direction fall state {{A0 1} {A1 0}} load 0.001]]

test driven-sta-good {the arrival time of each point is read} -body {
    driven::read_sta [read_text $cases/sta_good.log] $sta_points
} -result {0 0.196137 1 0.205375}

foreach {name log message} {
    no_path sta_no_path.log {OpenSTA: no path for S fall to Y, A0 1, A1 0, 0.001 pF}
    no_arrival sta_no_arrival.log {OpenSTA: 0 arrival times for S fall to Y, A0 1, A1 0, 0.001 pF}
    garbled sta_garbled.log {OpenSTA: arrival '-nan' for S fall to Y, A0 1, A1 0, 0.001 pF is not a positive number}
    warning sta_warning.log {OpenSTA: Warning: driven.v line 1, module sg13g2_buf_9 not found.  Creating black box for buffer_S.}
    truncated sta_truncated.log {OpenSTA stopped before its last report}
    missing_point sta_missing_point.log {OpenSTA: no report for point 1 (S fall to Y, A0 1, A1 0, 0.001 pF)}
    swapped sta_swapped.log {OpenSTA: the path for S rise to Y, A0 1, A1 0, 0.001 pF has other edges}
} {
    test driven-sta-$name "a report like $log fails" -body {
        driven::read_sta [read_text $cases/$log] $sta_points
    } -returnCodes error -result $message
}

test driven-sta-empty {an empty report fails} -body {
    driven::read_sta "" $sta_points
} -returnCodes error -result {OpenSTA stopped before its last report}

# OpenSTA stood in for by a script that prints a saved log
proc stand_in_sta {log status path} {
    global cases mux scratch sta_points
    set saved [list PATH $::env(PATH)]
    set ::env(PATH) $path
    set ::env(NS_STA_LOG) $log
    set ::env(NS_STA_STATUS) $status
    unset -nocomplain ::auto_execs
    try {
        driven::sta $mux [list $cases/mux_when.lib] $sta_points [file join $scratch stand_in]
    } finally {
        array set ::env $saved
        unset -nocomplain ::env(NS_STA_LOG) ::env(NS_STA_STATUS) ::auto_execs
    }
}

test driven-sta-run-good {a run that prints every report gives the delays} -body {
    stand_in_sta $cases/sta_good.log 0 $cases/bin:$::env(PATH)
} -result {0 0.196137 1 0.205375}

test driven-sta-run-failed {a run that exits with an error fails} -body {
    stand_in_sta $cases/sta_good.log 1 $cases/bin:$::env(PATH)
} -returnCodes error -match glob -result {OpenSTA failed: *}

test driven-sta-run-no-path {a run that prints no path fails, naming its log} -body {
    stand_in_sta $cases/sta_no_path.log 0 $cases/bin:$::env(PATH)
} -returnCodes error -match glob -result {OpenSTA: no path for S fall to Y, A0 1, A1 0, 0.001 pF (*sta.log)}

test driven-sta-run-missing {a machine without sta fails} -body {
    file mkdir [file join $scratch empty]
    stand_in_sta $cases/sta_good.log 0 [file join $scratch empty]
} -returnCodes error -result {sta is missing}

# the bench's circuit at the slow corner: the extracted cell and the kit's sg13g2_buf_1
set corner [setup::corner $root/signoff/nest_slice.limits.toml slow_1p08V_125C]
set description [cell::describe $root/cells/topology.tsv $root/build/lef/ns_mux2i_gdi_1.lef ns_mux2i_gdi_1]
set header [file join $scratch header.spice]
set netlist [file join $scratch cells.spice]
write_text $header ".lib '[dict get $corner models]' [dict get $corner section]\n.temp [dict get $corner temp]\n.param vdd=[dict get $corner vdd]\n"
set kit_netlist [read_text $kit/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice]
set start [string first ".subckt sg13g2_buf_1 " $kit_netlist]
set buffer [string range $kit_netlist $start [expr {[string first "\n.ends" $kit_netlist $start] + 5}]]
write_text $netlist "[read_text $root/build/extracted/ns_mux2i_gdi_1.spice]\n$buffer\n"
file mkdir [file join $scratch spice]
pool::spiceinit [file join $scratch spice] $corner

test driven-netlist-no-buffer {a netlist without the driver's subcircuit fails} -body {
    topology::ports $root/build/extracted/ns_mux2i_gdi_1.spice sg13g2_buf_1
} -returnCodes error -match glob -result {*ns_mux2i_gdi_1.spice: no .subckt sg13g2_buf_1}

test driven-netlist-ports {the port order is read from the .subckt line} -body {
    list [topology::ports $netlist sg13g2_buf_1] [topology::ports $netlist ns_mux2i_gdi_1]
} -result {{X A VDD VSS} {Y A0 A1 S VDD VSS}}

test driven-run-no-header {the bench run without signoff's header exits 1 and says why} -body {
    set environment [array get ::env]
    dict unset environment SIGNOFF_HEADER
    set status [catch {exec env -i {*}[lmap {key value} $environment {format %s=%s $key $value}] \
        [info nameofexecutable] $root/benches/driven.tcl ns_mux2i_gdi_1} output]
    list $status [lindex [split $output \n] 0]
} -result {1 {driven: SIGNOFF_HEADER is not set}}

# the worst point of the slow corner: S with A0 high and A1 low into 1 fF
set load 0.001
set points [pick [driven::points $description $load] S {{A0 1} {A1 0}}]

proc bench_run {folder environment} {
    global description points header netlist
    set saved [array get ::env]
    array set ::env $environment
    try {
        driven::simulate $description $points [dict get $::corner vdd] $header $netlist $folder
    } finally {
        foreach key [dict keys $environment] {
            if {[dict exists $saved $key]} {
                set ::env($key) [dict get $saved $key]
            } else {
                unset ::env($key)
            }
        }
    }
}

test driven-simulate-failed-measure {a delay that ngspice could not measure fails} -body {
    bench_run [file join $scratch failed] [list PATH $root/tests/cases/char/bin:$::env(PATH) \
        NS_SAVED_LOG $cases/measure_failed.log SPICE_USERINIT_DIR [file join $scratch spice]]
} -returnCodes error -match glob -result {S rise to Y, A0 1, A1 0, 0.001 pF: no result d_0: Error: measure  d_0  targ(TARG) : out of interval (*run.log)}

test driven-simulate-missing-measure {a delay missing from the log fails} -body {
    bench_run [file join $scratch missing] [list PATH $root/tests/cases/char/bin:$::env(PATH) \
        NS_SAVED_LOG $cases/measure_missing.log SPICE_USERINIT_DIR [file join $scratch spice]]
} -returnCodes error -match glob -result {S rise to Y, A0 1, A1 0, 0.001 pF: no result d_0 (*run.log)}

test driven-simulate-nan {a slew that is not a number fails} -body {
    bench_run [file join $scratch nan] [list PATH $root/tests/cases/char/bin:$::env(PATH) \
        NS_SAVED_LOG $cases/measure_nan.log SPICE_USERINIT_DIR [file join $scratch spice]]
} -returnCodes error -match glob -result {S rise to Y, A0 1, A1 0, 0.001 pF: s_1 is 'nan', not a number (*run.log)}

# ns from one bench run and one run of the separate deck, shared by the tests below
proc bench_delays {} {
    global scratch bench_result
    if {![info exists bench_result]} {
        set bench_result [list [catch {bench_run [file join $scratch bench] \
            [list SPICE_USERINIT_DIR [file join $scratch spice]]} result] $result]
    }
    lassign $bench_result status result
    if {$status} {
        error $result
    }
    list [dict get $result 0 delay] [dict get $result 1 delay]
}

proc deck_delays {} {
    global scratch cases corner netlist load deck_result
    if {[info exists deck_result]} {
        return $deck_result
    }
    set folder [file join $scratch deck]
    file mkdir $folder
    pool::spiceinit $folder $corner
    set vdd [dict get $corner vdd]
    set start 1.0013
    write_text [file join $folder deck.sp] [string map [list @models@ [dict get $corner models] \
        @section@ [dict get $corner section] @temperature@ [dict get $corner temp] @netlist@ $netlist \
        @vdd@ $vdd @start@ $start @end@ [expr {$start + 0.0966 / 0.6}] @load@ $load @stop@ 6 \
        @half@ [expr {$vdd / 2.0}]] [read_text $cases/crosscheck.sp]]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec env HOME=$folder SPICE_USERINIT_DIR=$folder ngspice -b -o run.log deck.sp >& console.log} problem]
    } finally {
        cd $here
    }
    if {$status} {
        error "ngspice failed: $problem"
    }
    set log [read_text [file join $folder run.log]]
    if {[regexp -nocase {timestep too small|aborted} $log]} {
        error "ngspice aborted ($folder/run.log)"
    }
    set deck_result {}
    foreach name {rise_delay fall_delay} {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)" $log -> value] || ![pool::number $value]} {
            error "measure $name failed ($folder/run.log)"
        }
        lappend deck_result [expr {$value * 1e9}]
    }
    return $deck_result
}

# within 2 %; the two edges of this point differ by about 9 %
test driven-crosscheck-deck {the bench's delays agree with a separately written deck, edge for edge} -body {
    lassign [bench_delays] bench_rise bench_fall
    lassign [deck_delays] deck_rise deck_fall
    puts [format "driven crosscheck: S rise %.4f ns against %.4f ns, S fall %.4f ns against %.4f ns" \
        $bench_rise $deck_rise $bench_fall $deck_fall]
    list [close_to $deck_rise $bench_rise 0.02] [close_to $deck_fall $bench_fall 0.02] \
        [close_to $deck_fall $bench_rise 0.02] [close_to $deck_rise $bench_fall 0.02]
} -result {1 1 0 0}

proc hand_path {edge} {
    global kit root load
    set kit_library $kit/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib
    set library $root/build/lib/ns_slow_1p08V_125C.lib
    set pin_load [pin_capacitance $library ns_mux2i_gdi_1 S ${edge}_capacitance]
    set buffer [by_hand [liberty_table $kit_library sg13g2_buf_1 X A "" cell_$edge] 0.0966 $pin_load]
    set slew [by_hand [liberty_table $kit_library sg13g2_buf_1 X A "" ${edge}_transition] 0.0966 $pin_load]
    set cell [by_hand [liberty_table $library ns_mux2i_gdi_1 Y S A0&!A1 cell_$edge] $slew $load]
    expr {$buffer + $cell}
}

test driven-hand-interpolation {the hand interpolation returns table entries at index points} -body {
    set table {{0.1 0.2} {0.001 0.01} {{1.0 2.0} {3.0 5.0}}}
    list [by_hand $table 0.1 0.001] [by_hand $table 0.2 0.01] [by_hand $table 0.15 0.0055]
} -result {1.0 5.0 2.75}

test driven-crosscheck-sta {OpenSTA's path delays agree with the two tables by hand, edge for edge} -body {
    set libraries [list $kit/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
        $root/build/lib/ns_slow_1p08V_125C.lib]
    set sta [driven::sta $description $libraries $points [file join $scratch sta]]
    set rise [hand_path rise]
    set fall [hand_path fall]
    puts [format "driven crosscheck: OpenSTA %.5f ns and %.5f ns, by hand %.5f ns and %.5f ns" \
        [dict get $sta 0] [dict get $sta 1] $rise $fall]
    list [close_to $rise [dict get $sta 0] 0.005] [close_to $fall [dict get $sta 1] 0.005] \
        [close_to $fall [dict get $sta 0] 0.005] [close_to $rise [dict get $sta 1] 0.005]
} -result {1 1 0 0}

test driven-limit {the heaviest load is the built Liberty's max_capacitance} -body {
    set liberty [driven::liberty_cell $root/build/lib/ns_slow_1p08V_125C.lib ns_mux2i_gdi_1 Y]
    expr {[lindex [driven::loads [dict get $liberty Y max_capacitance]] end] == [dict get $liberty Y max_capacitance]}
} -result 1

cleanupTests
