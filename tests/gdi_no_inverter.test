package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/gen/topology.tcl
source $root/char/cell.tcl
source $root/tests/swing_run.tcl
set patch $root/tests/faults/gdi_no_inverter.patch
set rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
set copy $root/build/gdi_no_inverter
set cell ns_mux2i_gdi_1

# the patched copy, drawn and extracted once; a step that fails fails every test that needs it
proc build_copy {} {
    global root patch rcfile copy cell
    file delete -force $copy
    file mkdir $copy
    foreach folder {gen template cells signoff char benches} {
        file copy $root/$folder $copy/$folder
    }
    exec patch -s -N -p1 -d $copy -i $patch

    # magic exits 0 after most errors, so the views must be there
    exec env CELL=$cell BUILD=$copy/build magic -dnull -noconsole -rcfile $rcfile \
        $copy/gen/make_cell.tcl < /dev/null > $copy/draw.log 2>@1
    foreach view [list gds/$cell.gds lef/$cell.lef] {
        if {![file isfile $copy/build/$view]} {
            error "the patched $cell was not drawn: [string trim [swing_run::read_text $copy/draw.log]]"
        }
    }

    set here [pwd]
    cd $copy
    try {
        exec signoff extract signoff/nest_slice.toml $cell > $copy/extract.log 2>@1
    } finally {
        cd $here
    }
}
set built [catch build_copy problem]

proc copy_ready {} {
    global built problem
    if {$built} {
        error $problem
    }
}

test gdi-no-inverter-says {the patch says first that it is a deliberate test bug} -body {
    string range [swing_run::read_text $patch] 0 20
} -result {Deliberate test bug: }

test gdi-no-inverter-two {the patched copy has two devices in schematic and layout} -body {
    copy_ready
    topology::check $copy/cells/topology.tsv $cell $copy/cells/$cell.spice $copy/build/extracted/$cell.spice
} -result 2

test gdi-no-inverter-against-cell {the cell's own row does not hold the patched copy} -body {
    copy_ready
    topology::check $root/cells/topology.tsv $cell $copy/cells/$cell.spice $copy/build/extracted/$cell.spice
} -returnCodes error -match glob -result {*schematic * has 2 devices, * gives 4}

test gdi-no-inverter-node {both pass devices drive Y from their data pin under S} -body {
    copy_ready
    lsort [lmap device [topology::devices $copy/build/extracted/$cell.spice $cell] {lrange $device 1 3}]
} -result {{Y S A0} {Y S A1}}

test gdi-no-inverter-width {the patched copy keeps the cell's area} -body {
    copy_ready
    expr {[cell::lef_area $copy/build/lef/$cell.lef $cell] == [cell::lef_area $root/build/lef/$cell.lef $cell]}
} -result 1

# the swing row must fail on the node's weak levels and not on a flipped sense
test gdi-no-inverter-weak {the bare GDI node gives weak levels of the meant sense at the slow corner} -body {
    copy_ready
    set environment [swing_run::prepare $copy/swing [swing_run::corner slow_1p08V_125C] \
        $copy/build/extracted/$cell.spice]
    lassign [swing_run::bench $copy $cell $environment $copy/swing] status output errors
    if {$status} {
        error "swing.tcl failed: $errors"
    }
    set figures [swing_run::figures $output]
    puts "gdi_no_inverter at slow_1p08V_125C: $output"
    list [expr {[dict get $figures low_pct] > 5 && [dict get $figures low_pct] < 50}] \
        [expr {[dict get $figures high_pct] > 50 && [dict get $figures high_pct] < 95}]
} -result {1 1}

cleanupTests
