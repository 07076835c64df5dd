package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/tests/liberty_text.tcl
set cases $root/tests/cases/demo
set library $root/build/lib/ns_typ_1p20V_25C.lib

# the GDI stage of the path in the report: input pin, its slew, output edge, load and delay
proc gdi_stage {report} {
    set text [read_text $report]
    if {![regexp {```\n(.*?)```} $text -> path]} {
        error "$report: no path block"
    }
    set input ""
    set output ""
    foreach line [split $path \n] {
        if {[regexp {^\s+([0-9.]+)\s+[0-9.]+\s+[0-9.]+\s+([v^])\s+\S+/(\w+) \(ns_mux2i_gdi_1\)$} $line -> slew edge pin]} {
            set input [list $pin $slew $edge]
        } elseif {[regexp {^\s+([0-9.]+)\s+[0-9.]+\s+([0-9.]+)\s+[0-9.]+\s+([v^])\s+\S+/Y \(ns_mux2i_gdi_1\)$} $line -> load delay edge]} {
            set output [list $load $delay $edge]
        }
    }
    if {$input eq "" || $output eq ""} {
        error "$report: no input and output line of ns_mux2i_gdi_1 in the path"
    }
    lassign $input pin slew input_edge
    lassign $output load delay edge
    dict create pin $pin slew $slew load $load delay $delay edge [expr {$edge eq "^" ? "rise" : "fall"}]
}

# OpenSTA takes the slowest of the arcs from the pin, whatever their when
proc by_hand_stage {stage edge} {
    global library
    set when_list [expr {[dict get $stage pin] eq "S" ? {A0&!A1 !A0&A1} : {""}}]
    set worst 0.0
    foreach when $when_list {
        set table [liberty_table $library ns_mux2i_gdi_1 Y [dict get $stage pin] $when cell_$edge]
        set worst [expr {max($worst, [by_hand $table [dict get $stage slew] [dict get $stage load]])}]
    }
    return $worst
}

test demo-stage-read {the GDI stage is read from a report's path} -body {
    dict values [gdi_stage $cases/path.md]
} -result {S 0.084 0.005 0.472 rise}

test demo-stage-garbled {a report without the GDI lines stops the reading} -body {
    gdi_stage $cases/garbled.md
} -returnCodes error -match glob -result {*no input and output line of ns_mux2i_gdi_1*}

test demo-stage-missing {a missing report stops the reading} -body {
    gdi_stage $cases/none.md
} -returnCodes error -match glob -result {*missing}

# within 5 %, because OpenSTA takes an effective load below the net's total on a
# routed net; the two edges of this point differ by about 40 %
test demo-crosscheck-tables {the routed block's GDI delay agrees with the built Liberty by hand, edge for edge} -body {
    set stage [gdi_stage $root/reports/demo_timing.md]
    set edge [dict get $stage edge]
    set other [expr {$edge eq "rise" ? "fall" : "rise"}]
    set hand [by_hand_stage $stage $edge]
    set swapped [by_hand_stage $stage $other]
    puts [format "demo crosscheck: %s to Y %s, OpenSTA %.3f ns, by hand %.4f ns, the other edge %.4f ns" \
        [dict get $stage pin] $edge [dict get $stage delay] $hand $swapped]
    list [close_to $hand [dict get $stage delay] 0.05] [close_to $swapped [dict get $stage delay] 0.05]
} -result {1 0}

cleanupTests
