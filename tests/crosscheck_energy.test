package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set argv {}
source $root/char/char.tcl
set cases $root/tests/cases/char

# one row of energy.tsv by arc, direction, slew and load
proc energy_row {file arc direction slew load} {
    foreach row [char::read_tsv $file] {
        foreach key {arc direction slew load supply_fj internal_fj} {
            if {![dict exists $row $key]} {
                error "$file: no column $key"
            }
        }
        if {[dict get $row arc] eq $arc && [dict get $row direction] eq $direction
                && [dict get $row slew] == $slew && [dict get $row load] == $load} {
            foreach key {supply_fj internal_fj} {
                if {![string is double -strict [dict get $row $key]]} {
                    error "$file: $key '[dict get $row $key]' is not a number"
                }
            }
            return $row
        }
    }
    error "$file: no $arc $direction row at $slew ns and $load pF"
}

# the supply energy that a heavier load adds on a rising output, against its CV^2
proc load_energy_ratio {file corner_vdd arc slew light heavy} {
    set low [energy_row $file $arc rise $slew $light]
    set high [energy_row $file $arc rise $slew $heavy]
    set expected [expr {($heavy - $light) * 1e3 * $corner_vdd * $corner_vdd}]
    expr {([dict get $high supply_fj] - [dict get $low supply_fj]) / $expected}
}

proc agrees {ratio} {
    if {![string is double -strict $ratio]} {
        error "agrees: '$ratio' is not a number"
    }
    expr {$ratio >= 0.85 && $ratio <= 1.15}
}

test energy-agrees-band {a ratio just inside the band agrees and one just past it does not} -body {
    list [agrees 0.851] [agrees 1.149] [agrees 0.849] [agrees 1.151] [agrees 2.0] [agrees 0.5]
} -result {1 1 0 0 0 0}

test energy-row-garbled {a row whose supply energy is not a number fails} -body {
    energy_row $cases/energy_garbled.tsv A0-X rise 0.0966 0.3
} -returnCodes error -match glob -result {*supply_fj 'x' is not a number}

test energy-row-missing {a missing energy record fails} -body {
    energy_row $cases/no_such_energy.tsv A0-X rise 0.0966 0.3
} -returnCodes error -match glob -result {*missing}

foreach {corner vdd} {typ_1p20V_25C 1.2 slow_1p08V_125C 1.08} {
    set file $root/build/char/ns_mux2_tg_1/$corner/energy.tsv

    test energy-cv2-$corner "ns_mux2_tg_1 A0 to X: 0.299 pF more load adds its CV^2 from VDD at $corner" -body {
        set ratio [load_energy_ratio $file $vdd A0-X 0.0966 0.001 0.3]
        puts [format "crosscheck energy %s: supply energy of 0.299 pF more load over its CV^2 %.4f" $corner $ratio]
        agrees $ratio
    } -result 1

    # the Liberty energy must not carry the load: subtracting CV^2 twice or not at all moves it by CV^2
    test energy-internal-$corner "ns_mux2_tg_1 A0 to X: internal energy changes by under a quarter of CV^2 over the loads at $corner" -body {
        set low [energy_row $file A0-X rise 0.0966 0.001]
        set high [energy_row $file A0-X rise 0.0966 0.3]
        set cv2 [expr {0.299 * 1e3 * $vdd * $vdd}]
        expr {abs([dict get $high internal_fj] - [dict get $low internal_fj]) < 0.25 * $cv2}
    } -result 1
}

# ns_mux2i_gdi_1: a separate deck over the window that the Liberty states, where signoff's own
# energy differs (see signoff/pending)
proc spiceinit {folder} {
    set osdi $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    foreach file {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        puts $channel "osdi '$osdi/$file'"
    }
    close $channel
}

proc gdi_energy {corner section vdd temperature window} {
    global root cases
    set folder [file join $root build crosscheck energy $corner]
    file delete -force $folder
    file mkdir $folder
    spiceinit $folder
    set channel [open $cases/crosscheck_gdi_energy.sp]
    set deck [read $channel]
    close $channel
    set deck [string map [list @models@ $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib \
        @section@ $section @netlist@ $root/build/extracted/ns_mux2i_gdi_1.spice @temperature@ $temperature \
        @vdd@ $vdd @ramp_end@ [expr {1.0 + 0.0186 / 0.6}] @load@ 0.001 @stop@ [expr {$window + 2.0}] \
        @window_end@ [expr {1.0 + $window}]] $deck]
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
    set saved $::env(HOME)
    set ::env(HOME) $folder
    set status [catch {exec sh -c "cd '$folder' && ngspice -b -o run.log deck.sp" 2>@1} output]
    set ::env(HOME) $saved
    set result [pool::read_log [file join $folder run.log] \
        {rise_charge fall_charge rise_start fall_start low_current high_current}]
    if {$status || [lindex $result 0] ne "ok"} {
        error "crosscheck energy at $corner: [lindex $result 1] $output"
    }
    set values [lindex $result 1]
    set seconds [expr {$window * 1e-9}]
    set load_energy [expr {0.001e-12 * $vdd * $vdd}]
    # the rising edge ends in A0=0 A1=1 S=0, the falling edge in A0=1 A1=0 S=0
    set rise [expr {$vdd * (-[dict get $values rise_charge] \
        + ([dict get $values rise_start] + [dict get $values low_current]) / 2.0 * $seconds) - $load_energy}]
    set fall [expr {$vdd * (-[dict get $values fall_charge] \
        + ([dict get $values fall_start] + [dict get $values high_current]) / 2.0 * $seconds)}]
    return [expr {($rise + $fall) * 1e15}]
}

# the first entry of an internal_power table of pin Y from A0, in fJ
proc liberty_energy {file} {
    if {![file isfile $file]} {
        error "$file: missing"
    }
    set channel [open $file]
    set text [read $channel]
    close $channel
    set start [string first "internal_power () \{\n        related_pin : \"A0\";" $text]
    if {$start < 0} {
        error "$file: no internal_power of A0"
    }
    set end [string first "internal_power ()" $text [expr {$start + 1}]]
    set group [string range $text $start [expr {$end < 0 ? "end" : $end - 1}]]
    set total 0.0
    foreach table {rise_power fall_power} {
        set at [string first "$table (POWER_7x7ds1)" $group]
        set at [expr {$at < 0 ? -1 : [string first "values (" $group $at]}]
        if {$at < 0 || ![regexp -start $at {"([^,"]+),} $group -> value]} {
            error "$file: no $table table of A0"
        }
        if {![pool::number $value]} {
            error "$file: $table entry '$value' is not a number"
        }
        set total [expr {$total + $value * 1e3}]
    }
    return $total
}

proc within_tenth {ratio} {
    if {![string is double -strict $ratio]} {
        error "within_tenth: '$ratio' is not a number"
    }
    expr {$ratio > 0.9 && $ratio < 1.1}
}

test energy-tenth-band {a ratio just inside a tenth agrees and one just past it does not} -body {
    list [within_tenth 0.901] [within_tenth 1.099] [within_tenth 0.899] [within_tenth 1.101] [within_tenth 2.0]
} -result {1 1 0 0 0}

test energy-liberty-garbled {a Liberty whose energy entry is not a number fails} -body {
    liberty_energy $cases/energy_garbled.lib
} -returnCodes error -match glob -result {*rise_power entry 'x' is not a number}

foreach {corner section vdd temperature} {typ_1p20V_25C mos_tt 1.2 25 slow_1p08V_125C mos_ss 1.08 125} {
    test energy-gdi-window-$corner "ns_mux2i_gdi_1 A0 rise plus fall energy over the stated window agrees with a separate deck at $corner" -body {
        set simulated [gdi_energy $corner $section $vdd $temperature $setup::window]
        set table [liberty_energy $root/build/lib/ns_mux2i_gdi_1.$corner.lib]
        set ratio [expr {$table / $simulated}]
        puts "energy-gdi-window-$corner: [format "%.2f fJ in the Liberty, %.2f fJ in the deck" $table $simulated]"
        within_tenth $ratio
    } -result 1
}

cleanupTests
