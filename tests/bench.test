package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/benches/bench.tcl
set cases $root/tests/cases/bench

set times {cells 60 extract 30 characterise 600 tests 90 signoff 900}
set rows {{ns_mux2i_gdi_1 130.5 134.2 9.072 0.0297}}

test bench-total {the total is the sum of the steps, against the budget} -body {
    set text [report_text 2026-12-20 abc1234 $times $rows {} passed PASS]
    regexp -line {^\| total \| ([0-9.]+) \|} $text -> total
    set total
} -result 28.0

test bench-demo-not-built {a step that was not run says so and is not counted as zero} -body {
    set text [report_text 2026-12-20 abc1234 $times $rows {} passed PASS]
    regexp -line {^\| ns_demo[^|]*\| ([^|]*) \|} $text -> value
    string trim $value
} -result {not built yet}

test bench-failed-step {a failed step is marked in its row and listed} -body {
    set text [report_text 2026-12-20 abc1234 $times $rows {tests} passed PASS]
    list [regexp -line {^\| project tests \| 1\.5 \(failed\) \| 3 \|$} $text] \
        [regexp -line {^Failed steps: tests\.$} $text]
} -result {1 1}

test bench-failed-characterisation {a failed cell and corner marks the characterisation row} -body {
    set text [report_text 2026-12-20 abc1234 $times $rows {{characterise ns_tinv_1 typ_1p20V_25C}} passed PASS]
    regexp -line {^\| characterisation[^|]*\| 10\.0 \(failed\) \|} $text
} -result 1

test bench-cell-row {a cell's row carries its times, area and limit} -body {
    set text [report_text 2026-12-20 abc1234 $times $rows {} passed PASS]
    regexp -line -inline {^\| ns_mux2i_gdi_1 .*$} $text
} -result {{| ns_mux2i_gdi_1 | 130.5 | 134.2 | 9.072 | 0.0297 |}}

test bench-missing-lef {a missing LEF gives no area} -body {
    lef_area $cases/no_such.lef
} -result -

test bench-missing-limit {a missing max_capacitance file gives no value} -body {
    tsv_value $cases/no_such.tsv max_capacitance_pf
} -result -

test bench-limit {the max_capacitance column is read by name} -body {
    tsv_value $cases/max_capacitance.tsv max_capacitance_pf
} -result 0.029701

test bench-missing-log {a missing log is named in the report, not left blank} -body {
    last_line $cases/no_such.log
} -match glob -result {no */no_such.log}

cleanupTests
