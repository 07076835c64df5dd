namespace eval cell {}

# the cell's one description: its row of cells/topology.tsv and its LEF size
proc cell::describe {table lef name} {
    set row [topology::row $table $name]
    set ports [dict get $row pins]
    set supplies [lmap port $ports {if {$port in {VDD VSS}} {set port} continue}]
    if {[lsort $supplies] ne {VDD VSS}} {
        error "$table: $name: pins must hold VDD and VSS"
    }

    set functions [assignments $table $name function [dict get $row function]]
    set three_state [dict create]
    if {[dict get $row three_state] ne "-"} {
        set three_state [assignments $table $name three_state [dict get $row three_state]]
    }

    set outputs [dict keys $functions]
    set inputs {}
    foreach port $ports {
        if {$port ni $outputs && $port ni $supplies} {
            lappend inputs $port
        }
    }
    foreach output $outputs {
        if {$output ni $ports} {
            error "$table: $name: output $output is not a pin"
        }
    }
    set drive [drive $name]
    set description [dict create name $name ports $ports inputs $inputs outputs $outputs \
        function $functions three_state $three_state area [lef_area $lef $name] drive $drive \
        loads [lmap load $::setup::loads {expr {$drive * $load}}]]

    # every expression must name only inputs
    foreach output $outputs {
        foreach group {function three_state} {
            if {[dict exists $description $group $output]} {
                value [dict get $description $group $output] [lmap pin $inputs {list $pin 0}] $name
            }
        }
    }
    return $description
}

# OUTPUT=EXPRESSION items of one column, separated by semicolons
proc cell::assignments {table name column text} {
    set found [dict create]
    foreach item [split $text ";"] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S.*?)\s*$} $item -> output expression]} {
            error "$table: $name: $column '$item' is not OUTPUT=EXPRESSION"
        }
        dict set found $output $expression
    }
    return $found
}

proc cell::lef_area {lef name} {
    if {![file isfile $lef]} {
        error "$lef: missing"
    }
    set channel [open $lef r]
    set text [read $channel]
    close $channel
    if {![regexp "MACRO $name\\M.*?\\n\\s*SIZE\\s+(\[0-9.\]+)\\s+BY\\s+(\[0-9.\]+)\\s*;" $text -> width height]} {
        error "$lef: no SIZE for $name"
    }
    return [format %.4f [expr {$width * $height}]]
}

# a Liberty expression under one input state, given as pin value pairs
proc cell::value {expression state {name ""}} {
    set text $expression
    foreach {pin level} [concat {*}$state] {
        regsub -all "\\m$pin\\M" $text $level text
    }
    if {[regexp {[A-Za-z_]} $text]} {
        error "$name: '$expression' names a pin that is not an input"
    }
    if {![regexp {^[01!&|^() ]+$} $text] || [catch {expr $text} result]} {
        error "$name: '$expression' is not a Liberty expression"
    }
    return [expr {$result ? 1 : 0}]
}

# every state of the given pins, as lists of pin value pairs
proc cell::states {pins} {
    set states {{}}
    foreach pin $pins {
        set next {}
        foreach state $states {
            lappend next [concat $state [list [list $pin 0]]] [concat $state [list [list $pin 1]]]
        }
        set states $next
    }
    return $states
}

proc cell::enabled {description output state} {
    if {![dict exists $description three_state $output]} {
        return 1
    }
    return [expr {![value [dict get $description three_state $output] $state]}]
}

proc cell::others {description pin} {
    lmap input [dict get $description inputs] {if {$input eq $pin} continue; set input}
}

# side states in which a pin moves the output, with the sense of each
proc cell::sensitising {description pin output} {
    set found {}
    set expression [dict get $description function $output]
    foreach state [states [others $description $pin]] {
        set low [concat $state [list [list $pin 0]]]
        set high [concat $state [list [list $pin 1]]]
        if {![enabled $description $output $low] || ![enabled $description $output $high]} {
            continue
        }
        set before [value $expression $low]
        set after [value $expression $high]
        if {$before != $after} {
            lappend found [list $state [expr {$after ? "positive_unate" : "negative_unate"}]]
        }
    }
    return $found
}

# side states in which a pin turns a three-state output on and off, with the level driven
proc cell::enabling {description pin output} {
    set found {}
    if {![dict exists $description three_state $output]} {
        return {}
    }
    set expression [dict get $description function $output]
    foreach state [states [others $description $pin]] {
        set low [concat $state [list [list $pin 0]]]
        set high [concat $state [list [list $pin 1]]]
        set on_low [enabled $description $output $low]
        set on_high [enabled $description $output $high]
        if {$on_low != $on_high} {
            set on [expr {$on_low ? $low : $high}]
            lappend found [list $state [expr {$on_low ? 0 : 1}] [value $expression $on]]
        }
    }
    return $found
}

# side states in which both edges of a pin leave every output still: a combinational output keeps
# its value, and a three-state output stays off or stays on at one level
proc cell::still {description pin} {
    set name [dict get $description name]
    set found {}
    foreach state [states [others $description $pin]] {
        set low [concat $state [list [list $pin 0]]]
        set high [concat $state [list [list $pin 1]]]
        set moves 0
        dict for {output expression} [dict get $description function] {
            set on_low [enabled $description $output $low]
            set on_high [enabled $description $output $high]
            if {$on_low != $on_high || ($on_low && [value $expression $low $name] != [value $expression $high $name])} {
                set moves 1
            }
        }
        if {!$moves} {
            lappend found $state
        }
    }
    return $found
}

proc cell::sense {senses} {
    set senses [lsort -unique $senses]
    if {[llength $senses] == 1} {
        return [lindex $senses 0]
    }
    return non_unate
}

# Liberty when and sdf_cond of a state
proc cell::when {state} {
    set terms {}
    foreach pair $state {
        lassign $pair pin level
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    join $terms &
}

proc cell::sdf_cond {state} {
    join [lmap pair $state {format "%s == 1'b%d" {*}$pair}] " && "
}

proc cell::label {state} {
    join [lmap pair $state {join $pair =}] " "
}

# the drive of a cell from its name's last number, as the kit's cells give it; a drive-N cell's
# load index is N times the leaf index
proc cell::drive {name} {
    if {![regexp {_([1-9][0-9]*)$} $name -> drive]} {
        error "$name: no drive at the end of its name"
    }
    return $drive
}
