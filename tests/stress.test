package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set argv {}
source $root/demo/stress.tcl
set cases $root/tests/cases/stress
set scratch [file join $root build tests stress]
file delete -force $scratch

test stress-cells {the row cells come from the [library] list of the configuration} -body {
    list [stress::row_cells $cases/two_cells.toml] [stress::row_cells $root/signoff/nest_slice.toml]
} -result {{ns_mux2i_gdi_1 ns_tap_1} {ns_mux2i_gdi_1 ns_mux2_tg_1 ns_tinv_1 ns_tap_1 ns_tinv_2 ns_tinv_4 ns_tbuf_2}}

test stress-no-cells {a configuration without a cells list stops the generator} -body {
    stress::row_cells $cases/no_cells.toml
} -returnCodes error -match glob -result {*no cells list*}

test stress-missing-config {a missing configuration stops the generator} -body {
    stress::row_cells $cases/none.toml
} -returnCodes error -match glob -result {*none.toml is missing}

test stress-stripe {the stripe width is read from the platform's grid} -body {
    stress::stripe_width $env(FLOW_HOME)/platforms/ihp-sg13g2/pdn.tcl
} -result 2.200

test stress-no-stripe {a grid without a TopMetal1 stripe stops the generator} -body {
    stress::stripe_width $cases/pdn_no_stripe.tcl
} -returnCodes error -match glob -result {*no TopMetal1 stripe width}

# a cell as wide as the stripe's span less a whole number of sites has one more step
# than one a grid step narrower
test stress-steps {steps from one cell width left of the stripe to its right edge} -body {
    list [stress::steps 1.44 2.2] [stress::steps 2.4 2.2] [stress::steps 4.8 2.2] \
        [stress::steps 2.60 2.2] [stress::steps 2.595 2.2]
} -result {8 10 15 11 10}

test stress-pins {outputs and inputs come from the topology table, the chain pin first} -body {
    list [stress::pins $root/cells/topology.tsv ns_tinv_1] [stress::pins $root/cells/topology.tsv ns_tap_1]
} -result {{Z {A TE_B}} {{} {}}}

test stress-garbled-function {a function that names no output stops the generator} -body {
    stress::pins $cases/topology.tsv ns_case_1
} -returnCodes error -match glob -result {*is not OUTPUT=EXPRESSION}

test stress-pins-without-function {a cell with signal pins and no function stops the generator} -body {
    stress::pins $cases/topology.tsv ns_case_2
} -returnCodes error -match glob -result {*has pins A and no function}

test stress-write {every copy is in the plan and chained, four orientations under both nets} -body {
    stress::write $scratch $cases/two_cells.toml $root/cells/topology.tsv $root/build/lef/%s.lef \
        $env(FLOW_HOME)/platforms/ihp-sg13g2/pdn.tcl
    set channel [open $scratch/stress.tsv r]
    set plan [lrange [split [string trim [read $channel]] \n] 1 end]
    close $channel
    set channel [open $scratch/ns_demo_stress.vh r]
    set verilog [read $channel]
    close $channel
    set counts [dict create]
    foreach line $plan {
        lassign [split $line \t] name cell net orient flip step
        dict incr counts $cell,$net,$orient,$flip
    }
    list [llength $plan] [lsort -integer -unique [dict values $counts]] [dict size $counts] \
        [regexp -all {\nns_mux2i_gdi_1 stress_} $verilog] [regexp -all {\(\* keep \*\) ns_tap_1 stress_} $verilog] \
        [regexp {\.A0\(stress_ns_mux2i_gdi_1_38_Y\)} $verilog] \
        [regexp {stress_sink <= \^\{stress_ns_mux2i_gdi_1_79_Y\};} $verilog]
} -result {144 {8 10} 16 80 64 1 1}

test stress-missing-lef {a row cell without a LEF stops the generator} -body {
    stress::write $scratch $cases/two_cells.toml $root/cells/topology.tsv $cases/%s.lef \
        $env(FLOW_HOME)/platforms/ihp-sg13g2/pdn.tcl
} -returnCodes error -match glob -result {*ns_mux2i_gdi_1.lef is missing}

cleanupTests
