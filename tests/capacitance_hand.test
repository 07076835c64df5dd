package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/tests/capacitance_hand.tcl
set kit $env(PDK_ROOT)/ihp-sg13g2
set netlist $root/build/extracted/ns_mux2i_gdi_1.spice
set fixtures $root/tests/fixtures/char
set cases $root/tests/cases/char
set corners [capacitance_hand::corners $root/signoff/nest_slice.limits.toml]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] capacitance_hand.[pid]]

proc hand {corner state} {
    global kit netlist corners
    set values [dict get $corners $corner]
    return [capacitance_hand::gdi_data_pin $kit $netlist [dict get $values section] \
        [dict get $values vdd] [dict get $values temperature] $state]
}

# the kit's model files with the corner file taken from a case
proc kit_with {corner_file} {
    global kit scratch
    set models [file join $scratch kit libs.tech ngspice models]
    file mkdir $models
    foreach name {sg13g2_moslv_mod.lib sg13g2_moslv_parm.lib} {
        file copy -force [file join $kit libs.tech ngspice models $name] $models
    }
    file copy -force $corner_file [file join $models cornerMOSlv.lib]
    return [file join $scratch kit]
}

proc compare {corner hand characterised} {
    puts [format "crosscheck capacitance A0 at %s: hand %.3f fF, characterised %.3f fF" $corner $hand $characterised]
    if {![capacitance_hand::agrees $hand $characterised]} {
        error [format "A0 at %s: hand %.3f fF, characterised %.3f fF" $corner $hand $characterised]
    }
    return 1
}

test capacitance-corners {the limits file gives the kit section, supply and temperature of each corner} -body {
    list [dict get $corners typ_1p20V_25C] [dict get $corners slow_1p08V_125C]
} -result {{section mos_tt vdd 1.2 temperature 25.0} {section mos_ss vdd 1.08 temperature 125.0}}

foreach corner [dict keys $corners] {
    test capacitance-order-$corner "at $corner A0 sees more with S = 0 than with S = 1" -body {
        expr {[hand $corner S=0] > [hand $corner S=1]}
    } -result 1

    test capacitance-liberty-$corner "the hand value of A0 agrees with the Liberty fragment at $corner" -body {
        set file $root/build/lib/ns_mux2i_gdi_1.$corner.lib
        compare $corner [hand $corner S=0] [capacitance_hand::liberty_capacitance $file A0]
    } -result 1

    foreach state {S=0 S=1} {
        test capacitance-table-$corner-$state "the hand value of A0 with $state agrees with the characteriser's table at $corner" -body {
            set file $root/build/char/ns_mux2i_gdi_1/$corner/capacitance.tsv
            compare $corner [hand $corner $state] [capacitance_hand::table_capacitance $file A0 "A1=0 $state"]
        } -result 1
    }
}

test capacitance-missing-netlist {a missing extracted netlist fails} -body {
    capacitance_hand::gdi_data_pin $kit $cases/no_such.spice mos_tt 1.2 25 S=0
} -returnCodes error -match glob -result {*no_such.spice: missing}

test capacitance-garbled-netlist {a device value that is not a number fails} -body {
    capacitance_hand::gdi_data_pin $kit $cases/garbled_netlist.spice mos_tt 1.2 25 S=0
} -returnCodes error -match glob -result {*X2 has an unreadable parameter 'as=0.25l6p'}

test capacitance-missing-kit {a kit without the model files fails} -body {
    capacitance_hand::gdi_data_pin $cases/no_kit $netlist mos_tt 1.2 25 S=0
} -returnCodes error -match glob -result {*cornerMOSlv.lib: missing}

test capacitance-garbled-corner {a corner parameter that is not a number fails} -body {
    capacitance_hand::gdi_data_pin [kit_with $fixtures/garbled_corner.lib] $netlist mos_tt 1.2 25 S=0
} -returnCodes error -match glob -result {*gives sg13g2_lv_nmos_cjorbot the value '1.OOOO'}

test capacitance-missing-parameter {a corner without a parameter that the model needs fails} -body {
    capacitance_hand::gdi_data_pin [kit_with $fixtures/missing_parameter.lib] $netlist mos_tt 1.2 25 S=0
} -returnCodes error -match glob -result {model parameter cjorbot:*sg13g2_lv_*mos_cjorbot is not defined}

test capacitance-missing-section {a corner section that the file lacks fails} -body {
    capacitance_hand::corner_parameters $fixtures/garbled_corner.lib mos_ss
} -returnCodes error -match glob -result {*garbled_corner.lib: no section mos_ss}

test capacitance-garbled-model {a model parameter that is not a number fails} -body {
    capacitance_hand::model_parameters $fixtures/garbled_model.lib sg13g2_lv_nmos_psp
} -returnCodes error -match glob -result {*model sg13g2_lv_nmos_psp gives vbirbot the value '0.7O829'}

test capacitance-state {a state other than S=0 or S=1 fails} -body {
    capacitance_hand::gdi_data_pin $kit $netlist mos_tt 1.2 25 A1=1
} -returnCodes error -match glob -result {state 'A1=1' is not S=0 or S=1}

test capacitance-fragment-reader {the capacitance of A0 is read from its own pin group, in fF} -body {
    format %.3f [capacitance_hand::liberty_capacitance $cases/fragment.lib A0]
} -result 4.600

test capacitance-fragment-no-pin {a fragment without the pin fails} -body {
    capacitance_hand::liberty_capacitance $cases/fragment.lib S
} -returnCodes error -match glob -result {*fragment.lib: no pin (S)}

test capacitance-table-reader {a table row gives the larger of rise and fall} -body {
    capacitance_hand::table_capacitance $cases/capacitance.tsv A0 "A1=0 S=1"
} -result 0.8

test capacitance-table-no-row {a table without the state fails} -body {
    capacitance_hand::table_capacitance $cases/capacitance.tsv A0 "A1=1 S=1"
} -returnCodes error -match glob -result {*no row for A0 in state A1=1 S=1}

test capacitance-agrees-inside {ratios just inside 0.75 and 1.33 agree} -body {
    list [capacitance_hand::agrees 4.0 3.04] [capacitance_hand::agrees 4.0 5.3]
} -result {1 1}

test capacitance-agrees-outside {ratios just outside 0.75 and 1.33 do not agree} -body {
    list [capacitance_hand::agrees 4.0 2.96] [capacitance_hand::agrees 4.0 5.34]
} -result {0 0}

test capacitance-agrees-double {a factor of two either way does not agree} -body {
    list [capacitance_hand::agrees 4.0 8.0] [capacitance_hand::agrees 4.0 2.0]
} -result {0 0}

file delete -force $scratch
cleanupTests
