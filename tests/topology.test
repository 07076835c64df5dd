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

test topology-fingers {fingers extracted apart, with their diffusions in either order, count as one device} -body {
    topology::device_count $cases/fingers.spice ns_tinv_2
} -result 6

test topology-fingers-apart {fingers whose stack nodes are not joined count apart} -body {
    topology::device_count $cases/fingers_apart.spice ns_tinv_2
} -result 8

test topology-fingers-bulk {fingers on different bulks count apart} -body {
    topology::device_count $cases/fingers_bulk.spice ns_tinv_2
} -result 2

test topology-fingers-length {devices in parallel with different lengths count apart} -body {
    topology::device_count $cases/fingers_length.spice ns_tinv_2
} -result 2

test topology-short-device {a device line with three terminals fails} -body {
    topology::device_count $cases/short_device.spice ns_tinv_2
} -returnCodes error -match glob -result {*short_device.spice: ns_tinv_2: device X0 does not give drain, gate, source and bulk before its model}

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

test topology-fingers-parallel {two fingers with source and drain in either order count once, a series device on the same gate does not} -body {
    topology::device_count $cases/fingers_parallel.spice ns_fingers_2
} -result 2

test topology-fingers-lengths {parallel devices one grid step apart in length stay two, in both orders} -body {
    list [topology::device_count $cases/fingers_parallel.spice ns_lengths_2] \
        [topology::device_count $cases/fingers_parallel.spice ns_lengths_reversed_2]
} -result {2 2}

test topology-fingers-models {an nFET and a pFET on the same nets stay two} -body {
    topology::device_count $cases/fingers_parallel.spice ns_models_2
} -result 2

test topology-fingers-garbled {a device line without its bulk fails} -body {
    topology::device_count $cases/fingers_parallel.spice ns_bulk_missing_1
} -returnCodes error -match glob -result {*fingers_parallel.spice: ns_bulk_missing_1: device XN0 does not give drain, gate, source and bulk*}

test topology-fingers-no-length {a finger without l= fails rather than merging} -body {
    topology::device_count $cases/fingers_parallel.spice ns_no_length_2
} -returnCodes error -match glob -result {*fingers_parallel.spice: ns_no_length_2: device XN1 has no gate length*}

test topology-tbuf-fingers {the twelve device lines that Magic extracts from ns_tbuf_2 are its eight devices} -body {
    set extracted $root/build/extracted/ns_tbuf_2.spice
    list [llength [topology::devices $extracted ns_tbuf_2]] [topology::device_count $extracted ns_tbuf_2] \
        [topology::device_count $root/cells/ns_tbuf_2.spice ns_tbuf_2]
} -result {12 8 8}

cleanupTests
