package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set kit $env(PDK_ROOT)/ihp-sg13g2
set cases $root/tests/cases/char
set runs $root/build/crosscheck/leakage
set netlist $root/build/extracted/ns_mux2i_gdi_1.spice

set corners {
    typ_1p20V_25C {section mos_tt vdd 1.2 temperature 25}
    slow_1p08V_125C {section mos_ss vdd 1.08 temperature 125}
}

# With S = 0 the pmos pass device cannot pull node fully down to A0, and leakage into node
# holds it about 0.1 V up. The inverter nmos then conducts in weak inversion with the whole
# supply across it, and its current through the on pmos is nearly all of the supply current.
set state "A0=0 A1=0 S=0"

proc read_text {path} {
    if {![file isfile $path]} {
        error "$path: missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc plain_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# parameters of the one device of cell with this drain, gate and model
proc device_parameters {file cell drain gate model} {
    set lines {}
    foreach line [split [read_text $file] \n] {
        set line [string trim $line]
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }

    set inside 0
    set found {}
    foreach line $lines {
        set words [split [regsub -all {\s+} $line " "]]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
        } elseif {$inside && $keyword eq ".ends"} {
            set inside 0
        } elseif {$inside && [lindex $words 1] eq $drain && [lindex $words 2] eq $gate
                && [lindex $words 5] eq $model} {
            lappend found [lrange $words 6 end]
        }
    }
    if {[llength $found] != 1} {
        error "$file: $cell has [llength $found] $model devices with drain $drain and gate $gate"
    }
    return [join [lindex $found 0]]
}

# pW
proc leakage_row {file state} {
    set lines [split [string trim [read_text $file]] \n]
    if {[lindex $lines 0] ne "state\tleakage_pw"} {
        error "$file: header is not state, leakage_pw"
    }
    foreach line [lrange $lines 1 end] {
        lassign [split $line \t] name value
        if {$name ne $state} {
            continue
        }
        if {![plain_number $value]} {
            error "$file: $state: not a number: '$value'"
        }
        return $value
    }
    error "$file: no row for $state"
}

# within 0.7 to 1.4 of the table, so a factor of two either way fails
proc ratio_agrees {table device} {
    set ratio [expr {double($device) / $table}]
    expr {$ratio >= 0.7 && $ratio <= 1.4}
}

proc spiceinit {folder} {
    global kit
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    foreach name {psp103 psp103_nqs r3_cmc mosvar} {
        puts $channel "osdi '[file join $kit libs.tech ngspice osdi $name.osdi]'"
    }
    close $channel
}

# values printed as NAME = NUMBER by one batch run of the deck in folder
proc simulate {folder deck names} {
    file mkdir $folder
    spiceinit $folder
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel

    # ngspice also reads ~/.spiceinit, which can be the kit's with its paths under PDK, so
    # HOME is pointed at the run folder
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec env HOME=$folder ngspice -b deck.sp >& run.log} problem]
    } finally {
        cd $here
    }
    if {![file isfile [file join $folder run.log]]} {
        error "$folder: ngspice failed: $problem"
    }
    set log [read_text [file join $folder run.log]]

    if {[regexp -nocase -line {^.*timestep too small.*$} $log line]} {
        error "$folder: ngspice aborted: [string trim $line]"
    }
    if {$status} {
        error "$folder: ngspice failed: $problem"
    }
    set values {}
    foreach name $names {
        if {![regexp -line "^\\s*$name\\s*=\\s*(\\S+)" $log -> value] || ![plain_number $value]} {
            error "$folder: no value for $name"
        }
        dict set values $name $value
    }
    return $values
}

proc leakage_deck {corner} {
    global kit root corners netlist state
    set vdd [dict get $corners $corner vdd]
    set levels {}
    foreach pair $state {
        lassign [split $pair =] pin level
        lappend levels @[string tolower $pin]@ [expr {$level * $vdd}]
    }
    string map [list \
        @models@ [file join $kit libs.tech ngspice models cornerMOSlv.lib] \
        @section@ [dict get $corners $corner section] \
        @netlist@ $netlist \
        @temperature@ [dict get $corners $corner temperature] \
        @vdd@ $vdd \
        {*}$levels \
        @parameters@ [device_parameters $netlist ns_mux2i_gdi_1 Y node sg13_lv_nmos] \
    ] [read_text $root/tests/cases/char/crosscheck_leakage.sp]
}

test crosscheck-leakage-row {a state's row is read from the table} -body {
    leakage_row $cases/crosscheck_leakage.tsv "A0=0 A1=1 S=0"
} -result 3379.5

test crosscheck-leakage-missing-file {a missing table fails} -body {
    leakage_row $cases/no_such.tsv $state
} -returnCodes error -match glob -result {*no_such.tsv: missing}

test crosscheck-leakage-missing-state {a table without the state fails} -body {
    leakage_row $cases/crosscheck_leakage.tsv $state
} -returnCodes error -match glob -result {*crosscheck_leakage.tsv: no row for A0=0 A1=0 S=0}

test crosscheck-leakage-not-number {a value that is not a number fails} -body {
    leakage_row $cases/crosscheck_leakage.tsv "A0=1 A1=0 S=0"
} -returnCodes error -match glob -result {*A0=1 A1=0 S=0: not a number: 'low'}

test crosscheck-leakage-wrong-header {a table in another unit fails} -body {
    leakage_row $cases/crosscheck_leakage_nw.tsv $state
} -returnCodes error -match glob -result {*crosscheck_leakage_nw.tsv: header is not state, leakage_pw}

test crosscheck-leakage-device {the inverter nmos is found with its sizes} -body {
    device_parameters $netlist ns_mux2i_gdi_1 Y node sg13_lv_nmos
} -match glob -result {*w=*l=*}

test crosscheck-leakage-no-device {a device that the cell lacks fails} -body {
    device_parameters $netlist ns_mux2i_gdi_1 Y S sg13_lv_nmos
} -returnCodes error -match glob -result {*has 0 sg13_lv_nmos devices with drain Y and gate S}

test crosscheck-leakage-band {agreement holds just inside 0.7 and 1.4 and not just outside} -body {
    list [ratio_agrees 1000 710] [ratio_agrees 1000 690] [ratio_agrees 1000 1390] [ratio_agrees 1000 1410]
} -result {1 0 1 0}

test crosscheck-leakage-double {a factor of two either way fails} -body {
    list [ratio_agrees 1000 2000] [ratio_agrees 1000 500]
} -result {0 0}

foreach corner [dict keys $corners] {
    test crosscheck-leakage-$corner "at $corner the inverter nmos alone accounts for the leakage of $state" -body {
        set table [leakage_row $root/build/char/ns_mux2i_gdi_1/$corner/leakage.tsv $state]
        set run [simulate $runs/$corner [leakage_deck $corner] \
            {gate_level output_level supply_current device_current}]
        set device [expr {[dict get $corners $corner vdd] * [dict get $run device_current] * 1e12}]
        puts [format "crosscheck leakage %s: table %.1f pW, inverter nmos %.1f pW" $corner $table $device]
        if {![ratio_agrees $table $device]} {
            error [format "%s: table %.1f pW, inverter nmos %.1f pW with its gate at %.3f V" \
                $corner $table $device [dict get $run gate_level]]
        }
        return 1
    } -result 1
}

cleanupTests
