package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/gen/lef.tcl
set cases $root/tests/cases/lef

proc text {name} {
    global cases
    set channel [open $cases/$name.lef r]
    set text [read $channel]
    close $channel
    return $text
}

# owner and layer of every cut in a LEF text, in file order
proc cut_owners {text} {
    set owners {}
    dict for {owner list} [lef::shapes $text] {
        foreach shape $list {
            if {[string match Via* [lindex $shape 0]]} {
                lappend owners $owner [lindex $shape 0]
            }
        }
    }
    return $owners
}

test lef-cut-in-port {a cut under a pin's metal goes into that pin's port} -body {
    cut_owners [lef::add_cuts [text two_pins] {{Via1 0.205 0.705 0.395 0.895}}]
} -result {A Via1}

test lef-cut-in-new-obs {a cut under no pin's metal goes into an OBS made for it} -body {
    set text [lef::add_cuts [text two_pins] {{Via2 2.005 2.005 2.195 2.195}}]
    list [cut_owners $text] [regexp {\n  OBS\n      LAYER Via2 ;\n        RECT 2.005 2.005 2.195 2.195 ;\n  END\nEND ns_case_1\n} $text]
} -result {{OBS Via2} 1}

test lef-cut-in-obs {a cut of an internal net joins the existing OBS} -body {
    set text [lef::add_cuts [text with_obs] {{Via1 1.005 1.505 1.195 1.695} {Via1 0.205 0.705 0.395 0.895}}]
    list [cut_owners $text] [regexp -all {\n  OBS\n} $text]
} -result {{A Via1 OBS Via1} 1}

test lef-cut-two-pins {a cut under the metal of two pins is refused} -body {
    lef::add_cuts [text touching_pins] {{Via1 0.405 0.705 0.595 0.895}}
} -returnCodes error -result {Via1 cut at 0.405 0.705 0.595 0.895 joins pins A, Z}

test lef-cut-layer {a cut on a layer other than Via1 to Via3 is refused} -body {
    lef::add_cuts [text two_pins] {{Via4 0.205 0.705 0.395 0.895}}
} -returnCodes error -result {cut layer 'Via4' is not Via1, Via2 or Via3}

test lef-port-unclosed {a pin without its port's END leaves its cut unplaced, which is refused} -body {
    lef::add_cuts [text port_unclosed] {{Via1 0.205 0.705 0.395 0.895}}
} -returnCodes error -result {no PORT or macro end found for the cuts of A}

test lef-garbled {a RECT with three numbers is refused} -body {
    lef::add_cuts [text garbled] {{Via1 0.205 0.705 0.395 0.895}}
} -returnCodes error -match glob -result {line *: RECT without a layer or four numbers}

cleanupTests
