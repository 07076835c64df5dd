package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/gen/topology.tcl
set table $root/cells/topology.tsv
set cases $root/tests/cases/topology

# every drawn cell, from the signoff configuration
set channel [open $root/signoff/nest_slice.toml r]
regexp {cells = \[([^\]]*)\]} [read $channel] -> list
close $channel
set drawn [string map {\" "" , " "} $list]

foreach cell $drawn {
    test topology-$cell "$cell has the devices of its topology in schematic and extracted netlist" -body {
        topology::check $table $cell $root/cells/$cell.spice $root/build/extracted/$cell.spice
    } -result [dict get [topology::row $table $cell] devices]
}

test topology-gdi-four {the GDI mux has four devices} -body {
    dict get [topology::row $table ns_mux2i_gdi_1] devices
} -result 4

test topology-one-over {a table one device over the netlists fails} -body {
    topology::check $cases/off_by_one_over.tsv ns_mux2i_gdi_1 \
        $root/cells/ns_mux2i_gdi_1.spice $root/build/extracted/ns_mux2i_gdi_1.spice
} -returnCodes error -match glob -result {*has 4 devices*gives 5}

test topology-one-under {a table one device under the netlists fails} -body {
    topology::check $cases/off_by_one_under.tsv ns_mux2i_gdi_1 \
        $root/cells/ns_mux2i_gdi_1.spice $root/build/extracted/ns_mux2i_gdi_1.spice
} -returnCodes error -match glob -result {*has 4 devices*gives 3}

test topology-missing-netlist {a missing extracted netlist fails} -body {
    topology::check $table ns_mux2i_gdi_1 $root/cells/ns_mux2i_gdi_1.spice $cases/no_such.spice
} -returnCodes error -match glob -result {*no_such.spice: missing}

test topology-unclosed {a subcircuit without .ends fails} -body {
    topology::device_count $cases/unclosed.spice ns_mux2i_gdi_1
} -returnCodes error -match glob -result {*has no .ends}

test topology-no-subckt {a netlist without the cell fails} -body {
    topology::device_count $cases/continued.spice ns_tap_1
} -returnCodes error -match glob -result {*no .subckt ns_tap_1}

test topology-continued {a device whose model is on a continuation line is counted} -body {
    topology::device_count $cases/continued.spice ns_mux2i_gdi_1
} -result 4

test topology-garbled {a table row with missing fields fails} -body {
    topology::row $cases/garbled.tsv ns_mux2i_gdi_1
} -returnCodes error -match glob -result {*line 2 has 3 fields*}

test topology-sizes {sizes parse as name and width} -body {
    topology::sizes $table ns_mux2i_gdi_1
} -result {pass_n 0.74 pass_p 0.74 inverter_n 0.74 inverter_p 0.74}

test topology-lengths {gate lengths are read in um, in metres and across a continuation line} -body {
    lmap length [topology::lengths $cases/lengths.spice ns_mux2i_gdi_1] {format %.3f $length}
} -result {0.130 0.140}

test topology-no-length {a device without l= fails} -body {
    topology::lengths $cases/no_length.spice ns_mux2i_gdi_1
} -returnCodes error -match glob -result {*no_length.spice: ns_mux2i_gdi_1: device XP0 has no gate length*}

cleanupTests
