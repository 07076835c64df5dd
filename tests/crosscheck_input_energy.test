package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set argv {}
source $root/char/char.tcl
source $root/tests/liberty_text.tcl
set cases $root/tests/cases/char

# ns_mux2i_gdi_1's input edges that leave Y still, from a deck of their own: an F source
# integrates each VDD's charge, and the leakage is the mean of the two states' currents before
# their edges
proc spiceinit {folder} {
    set osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    foreach file {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        puts $channel "osdi '$osdi/$file'"
    }
    close $channel
}

# rise and fall energy in fJ, with and without the leakage taken out, and Y's level after each edge
proc still_energy {corner section vdd temperature pin state slew} {
    global root cases
    set folder [file join $root build crosscheck input_energy $corner.$pin]
    file delete -force $folder
    file mkdir $folder
    spiceinit $folder
    set edge 1.0005
    set window 10.0
    set ramp_end [expr {$edge + $slew / 0.6}]
    set levels [dict create {*}[concat {*}$state]]
    set values [dict create @models@ $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib \
        @section@ $section @netlist@ $root/build/extracted/ns_mux2i_gdi_1.spice @temperature@ $temperature \
        @vdd@ $vdd @edge@ $edge @window_end@ [expr {$edge + $window}] @stop@ [expr {$edge + $window + 0.5}]]
    foreach name {a0 a1 s} {
        set port [string toupper $name]
        if {$port eq $pin} {
            dict set values @${name}_rise@ "pwl(0 0 ${edge}n 0 ${ramp_end}n $vdd)"
            dict set values @${name}_fall@ "pwl(0 $vdd ${edge}n $vdd ${ramp_end}n 0)"
        } else {
            dict set values @${name}_rise@ [expr {[dict get $levels $port] * $vdd}]
            dict set values @${name}_fall@ [expr {[dict get $levels $port] * $vdd}]
        }
    }
    set channel [open $cases/crosscheck_input_energy.sp]
    set deck [string map $values [read $channel]]
    close $channel
    if {[regexp {@[a-z0-9_]+@} $deck left]} {
        error "crosscheck input energy: $left is not filled"
    }
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel

    set saved $::env(HOME)
    set ::env(HOME) $folder
    set status [catch {exec sh -c "cd '$folder' && ngspice -b -o run.log deck.sp" 2>@1} output]
    set ::env(HOME) $saved
    set result [pool::read_log [file join $folder run.log] {rise_before rise_after fall_before fall_after
        start_current end_current rise_level fall_level}]
    if {$status || [lindex $result 0] ne "ok"} {
        error "crosscheck input energy at $corner: [lindex $result 1] $output"
    }
    set found [lindex $result 1]
    set leakage [expr {-([dict get $found start_current] + [dict get $found end_current]) / 2.0 * $window * 1e-9 * $vdd}]
    set energies [dict create leakage [expr {$leakage * 1e15}]]
    foreach direction {rise fall} {
        set drawn [expr {([dict get $found ${direction}_after] - [dict get $found ${direction}_before]) * 1e-12 * $vdd}]
        dict set energies $direction [expr {($drawn - $leakage) * 1e15}]
        dict set energies ${direction}_with_leakage [expr {$drawn * 1e15}]
        dict set energies ${direction}_level [dict get $found ${direction}_level]
    }
    return $energies
}

# rise_power and fall_power of an input pin's internal_power group with the given when, at a slew, in fJ
proc liberty_input_energy {file cell pin when slew} {
    set cells [groups [read_text $file] cell]
    set body ""
    foreach {name inner} $cells {
        if {$name eq $cell} {
            set body $inner
        }
    }
    set pins [lmap {name inner} [groups $body pin] {if {$name ne $pin} continue; set inner}]
    if {[llength $pins] != 1} {
        error "$file: $cell has no pin $pin"
    }
    set chosen {}
    foreach {argument group} [groups [lindex $pins 0] internal_power] {
        if {[attribute $group when] eq $when} {
            lappend chosen $group
        }
    }
    if {[llength $chosen] != 1} {
        error "$file: $cell pin $pin has [llength $chosen] internal_power groups when $when"
    }
    set energies [dict create]
    foreach table {rise_power fall_power} {
        set tables [lmap {template inner} [groups [lindex $chosen 0] $table] {set inner}]
        if {[llength $tables] != 1
                || ![regexp {index_1\s*\(\s*"([^"]*)"} [lindex $tables 0] -> index]
                || ![regexp {values\s*\(\s*\\?\s*"([^"]*)"} [lindex $tables 0] -> values]} {
            error "$file: $cell pin $pin when $when has no $table table"
        }
        set position [lsearch -exact -real [split_values $index] $slew]
        if {$position < 0} {
            error "$file: $cell pin $pin $table index holds no $slew"
        }
        set value [lindex [split_values $values] $position]
        if {![plain_number $value]} {
            error "$file: $cell pin $pin $table entry '$value' is not a number"
        }
        dict set energies [lindex [split $table _] 0] [expr {$value * 1e3}]
    }
    return $energies
}

proc within_tenth {table simulated} {
    foreach value [list $table $simulated] {
        if {![string is double -strict $value]} {
            error "within_tenth: '$value' is not a number"
        }
    }
    if {$simulated == 0} {
        error "within_tenth: the deck gives no energy"
    }
    set ratio [expr {$table / $simulated}]
    expr {$ratio > 0.9 && $ratio < 1.1}
}

test input-energy-band {a value just inside a tenth agrees, one just past it, one of the other sign or twice it does not} -body {
    list [within_tenth 0.901 1.0] [within_tenth -1.099 -1.0] [within_tenth 0.899 1.0] [within_tenth -1.101 -1.0] \
        [within_tenth -1.0 1.0] [within_tenth 2.0 1.0]
} -result {1 1 0 0 0 0}

test input-energy-band-garbled {a figure that is not a number fails} -body {
    within_tenth x 1.0
} -returnCodes error -result {within_tenth: 'x' is not a number}

test input-energy-liberty-garbled {a Liberty whose input energy entry is not a number fails} -body {
    liberty_input_energy $cases/input_energy_garbled.lib ns_mux2i_gdi_1 S A0&A1 0.0966
} -returnCodes error -match glob -result {*rise_power entry 'x' is not a number}

test input-energy-liberty-no-when {a Liberty without the group of that state fails} -body {
    liberty_input_energy $cases/input_energy_garbled.lib ns_mux2i_gdi_1 S !A0&!A1 0.0966
} -returnCodes error -match glob -result {*has 0 internal_power groups when !A0&!A1}

# S with A0 = A1 = 1 at typ_1p20V_25C, and A1 with A0 = 0 and S = 0 at slow_1p08V_125C, where the
# leakage over the window is about 60% of the energy, so that leaving it in shows
set points {
    typ_1p20V_25C mos_tt 1.2 25 S {{A0 1} {A1 1}} A0&A1 0
    slow_1p08V_125C mos_ss 1.08 125 A1 {{A0 0} {S 0}} !A0&!S 1
}
set slew 0.0966
foreach {corner section vdd temperature pin state when level} $points {
    set simulated($corner) [still_energy $corner $section $vdd $temperature $pin $state $slew]
    set table($corner) [liberty_input_energy $root/build/lib/ns_mux2i_gdi_1.$corner.lib ns_mux2i_gdi_1 $pin $when $slew]
    puts [format "crosscheck input energy %s %s when %s at %s ns: Liberty %.4f fJ rise %.4f fJ fall,\
        deck %.4f fJ rise %.4f fJ fall (leakage %.4f fJ)" $corner $pin $when $slew \
        [dict get $table($corner) rise] [dict get $table($corner) fall] \
        [dict get $simulated($corner) rise] [dict get $simulated($corner) fall] [dict get $simulated($corner) leakage]]

    test input-energy-still-$corner "Y stays at $level through both $pin edges in the deck at $corner" -body {
        list [expr {abs([dict get $simulated($corner) rise_level] - $level * $vdd) < 0.02 * $vdd}] \
            [expr {abs([dict get $simulated($corner) fall_level] - $level * $vdd) < 0.02 * $vdd}]
    } -result {1 1}

    foreach direction {rise fall} {
        test input-energy-$direction-$corner "ns_mux2i_gdi_1 $pin $direction when $when at $slew ns agrees with a separate deck at $corner" -body {
            within_tenth [dict get $table($corner) $direction] [dict get $simulated($corner) $direction]
        } -result 1
    }

    test input-energy-swapped-$corner "at $corner the rise entry does not agree with the deck's fall, nor the fall with its rise" -body {
        list [within_tenth [dict get $table($corner) rise] [dict get $simulated($corner) fall]] \
            [within_tenth [dict get $table($corner) fall] [dict get $simulated($corner) rise]]
    } -result {0 0}

    test input-energy-double-$corner "at $corner twice the rise entry does not agree with the deck" -body {
        within_tenth [expr {2 * [dict get $table($corner) rise]}] [dict get $simulated($corner) rise]
    } -result 0
}

test input-energy-leakage-left {at slow_1p08V_125C the deck's energy with the leakage left in does not agree with the Liberty} -body {
    list [within_tenth [dict get $table(slow_1p08V_125C) rise] [dict get $simulated(slow_1p08V_125C) rise_with_leakage]] \
        [within_tenth [dict get $table(slow_1p08V_125C) fall] [dict get $simulated(slow_1p08V_125C) fall_with_leakage]]
} -result {0 0}

cleanupTests
