namespace eval swing {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable hold 20.0
    variable slew 0.0966
    variable step 0.02
    variable inverters 4
    variable inverter sg13g2_inv_1
}
source [file join $swing::root gen topology.tcl]
foreach part {cell decks pool} {
    source [file join $swing::root char $part.tcl]
}

proc swing::read_text {path} {
    if {![file isfile $path]} {
        error "$path: missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# pins and expressions of the cell's row in the topology table
proc swing::description {table cell} {
    set row [topology::row $table $cell]
    set functions [cell::assignments $table $cell function [dict get $row function]]
    set three_state [dict create]
    if {[dict get $row three_state] ne "-"} {
        set three_state [cell::assignments $table $cell three_state [dict get $row three_state]]
    }
    set outputs [dict keys $functions]
    set pins [dict get $row pins]
    foreach output $outputs {
        if {$output ni $pins} {
            error "$table: $cell: output $output is not a pin"
        }
    }
    set inputs [lmap pin $pins {
        if {$pin in $outputs || $pin in {VDD VSS}} continue
        set pin
    }]
    dict create name $cell ports $pins inputs $inputs outputs $outputs \
        function $functions three_state $three_state
}

# vector, output and level meant, for every vector in binary order; an output that is off has none
proc swing::meant {description} {
    set levels {}
    set index 0
    foreach state [cell::states [dict get $description inputs]] {
        foreach output [dict get $description outputs] {
            if {[cell::enabled $description $output $state]} {
                set expression [dict get $description function $output]
                lappend levels [list $index $output [cell::value $expression $state [dict get $description name]]]
            }
        }
        incr index
    }
    return $levels
}

proc swing::node {pin} {
    regsub -all {[^a-z0-9_]} [string tolower $pin] _
}

proc swing::measure_name {output index} {
    return level_[node $output]_$index
}

# an instance line joined to nodes by port name
proc swing::instance {name subcircuit ports nodes} {
    set line [list $name]
    foreach port $ports {
        if {![dict exists $nodes $port]} {
            error "port $port of $subcircuit has no node"
        }
        lappend line [dict get $nodes $port]
    }
    join [lappend line $subcircuit] " "
}

# the hold is a whole number of steps, so every vector's corners sit as far off the step grid
# as the first one's
proc swing::timing {count} {
    variable hold
    variable slew
    variable step
    set timing [decks::timing $slew $hold $step]
    set steps [expr {$hold / [dict get $timing step]}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "a hold of $hold ns is not a whole number of [dict get $timing step] ns steps"
    }
    dict set timing stop [expr {[dict get $timing start] + $count * $hold}]
    return $timing
}

# one step before the next vector's edge
proc swing::read_time {timing index} {
    variable hold
    expr {[dict get $timing start] + ($index + 1) * $hold - [dict get $timing step]}
}

# the operating point is taken at the last vector, so that vector 0 is also entered by an edge
# and not read from a settled DC state
proc swing::sources {description timing} {
    variable hold
    set states [cell::states [dict get $description inputs]]
    set lines {}
    foreach input [dict get $description inputs] {
        set levels [lmap state $states {dict get [concat {*}$state] $input}]
        set previous [lindex $levels end]
        set points [list 0 [expr {$previous ? "{vdd}" : 0}]]
        set index 0
        foreach level $levels {
            set start [expr {[dict get $timing start] + $index * $hold}]
            lappend points [decks::number $start]n [expr {$previous ? "{vdd}" : 0}] \
                [decks::number [expr {$start + [dict get $timing ramp]}]]n [expr {$level ? "{vdd}" : 0}]
            set previous $level
            incr index
        }
        lappend lines "v[node $input] [node $input] 0 pwl([join $points " "])"
    }
    join $lines \n
}

proc swing::deck {description header netlist} {
    variable root
    variable hold
    variable inverters
    variable inverter
    set cell [dict get $description name]
    set timing [timing [llength [cell::states [dict get $description inputs]]]]

    # cell
    set cell_ports [topology::ports $netlist $cell]
    if {[lsort $cell_ports] ne [lsort [dict get $description ports]]} {
        error "$netlist: $cell has ports $cell_ports, the topology table gives [dict get $description ports]"
    }
    set nodes [dict create VDD vdd VSS vss]
    foreach pin [concat [dict get $description inputs] [dict get $description outputs]] {
        dict set nodes $pin [node $pin]
    }
    set instance [instance xdut $cell $cell_ports $nodes]

    # kit inverters on every output
    set inverter_ports [topology::ports $netlist $inverter]
    if {[lsort $inverter_ports] ne [lsort {A Y VDD VSS}]} {
        error "$netlist: $inverter has ports $inverter_ports, not A Y VDD VSS"
    }
    set loads {}
    foreach output [dict get $description outputs] {
        for {set number 1} {$number <= $inverters} {incr number} {
            set load [dict create A [node $output] Y load_[node $output]_$number VDD vdd VSS vss]
            lappend loads [instance xload_[node $output]_$number $inverter $inverter_ports $load]
        }
    }

    # readings
    set measures {}
    foreach item [meant $description] {
        lassign $item index output
        lappend measures ".meas tran [measure_name $output $index] find v([node $output])\
            at=[decks::number [read_time $timing $index]]n"
    }

    set step [dict get $timing step]
    decks::fill [read_text [file join $root benches swing.sp]] [dict create \
        title "swing of $cell, every input vector held $hold ns" \
        header $header netlist $netlist sources [sources $description $timing] \
        cell $instance loads [join $loads \n] measures [join $measures \n] \
        print_step [decks::number [expr {5 * $step}]] max_step [decks::number $step] \
        stop [decks::number [dict get $timing stop]] first_read [decks::number [read_time $timing 0]]]
}

# meant level and volts of every reading, and the supply, from the log
proc swing::readings {log description} {
    set names [list supply]
    foreach item [meant $description] {
        lappend names [measure_name [lindex $item 1] [lindex $item 0]]
    }
    lassign [pool::read_log $log $names] status values
    if {$status ne "ok"} {
        error "$log: $values"
    }
    set levels [lmap item [meant $description] {
        lassign $item index output level
        list $level [dict get $values [measure_name $output $index]]
    }]
    list $levels [dict get $values supply]
}

# highest level meant as 0 and lowest meant as 1, in % of the supply
proc swing::figures {levels supply} {
    if {![pool::number $supply] || $supply <= 0} {
        error "supply '$supply' is not a positive number"
    }
    set low {}
    set high {}
    foreach pair $levels {
        lassign $pair level volts
        if {![pool::number $volts]} {
            error "reading '$volts' is not a number"
        }
        set percent [expr {100.0 * $volts / $supply}]
        if {$level} {
            lappend high $percent
        } else {
            lappend low $percent
        }
    }
    if {[llength $low] == 0} {
        error "no output is meant as 0"
    }
    if {[llength $high] == 0} {
        error "no output is meant as 1"
    }
    dict create low_pct [tcl::mathfunc::max {*}$low] high_pct [tcl::mathfunc::min {*}$high]
}

proc swing::levels_table {description levels} {
    set lines [list "# written by benches/swing.tcl" [join {vector output meant volts} \t]]
    foreach item [meant $description] pair $levels {
        lappend lines [join [list {*}[lrange $item 0 1] {*}$pair] \t]
    }
    return [join $lines \n]\n
}

proc swing::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc swing::main {arguments} {
    variable root
    if {[llength $arguments] != 1} {
        error "usage: tclsh benches/swing.tcl CELL"
    }
    set cell [lindex $arguments 0]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set header [file normalize $::env(SIGNOFF_HEADER)]
    set netlist [file normalize $::env(SIGNOFF_NETLIST)]
    set folder [file normalize $::env(SIGNOFF_DIR)]
    foreach file [list $header $netlist] {
        if {![file isfile $file]} {
            error "$file: missing"
        }
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is missing"
    }

    set description [description [file join $root cells topology.tsv] $cell]
    file mkdir $folder
    write [file join $folder swing.sp] [deck $description $header $netlist]

    set log [file join $folder swing.log]
    file delete -force $log
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b swing.sp >& $log} problem]
    } finally {
        cd $here
    }
    if {$status} {
        error "ngspice failed: [lindex [split $problem \n] 0] ($log)"
    }

    lassign [readings $log $description] levels supply
    write [file join $folder levels.tsv] [levels_table $description $levels]
    set figures [figures $levels $supply]
    foreach name {low_pct high_pct} {
        puts [format "%s = %.4f" $name [dict get $figures $name]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {swing::main $argv} message]} {
        puts stderr "swing: $message"
        exit 1
    }
}
