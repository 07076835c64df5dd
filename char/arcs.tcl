namespace eval arcs {}

# the Liberty timing groups of a cell, each with the side states that it is measured in
proc arcs::plan {description} {
    set arcs {}
    foreach output [dict get $description outputs] {
        foreach pin [dict get $description inputs] {
            set found [cell::sensitising $description $pin $output]
            if {[llength $found] > 0} {
                set sense [cell::sense [lmap item $found {lindex $item 1}]]
                if {$sense ne "non_unate"} {
                    lappend arcs [dict create pin $pin output $output type combinational sense $sense \
                        when {} states [lmap item $found {lindex $item 0}]]
                } else {
                    # a non-unate pin gets one arc per side state, each with its own sense
                    foreach item $found {
                        lassign $item state sense
                        lappend arcs [dict create pin $pin output $output type combinational sense $sense \
                            when $state states [list $state]]
                    }
                }
                continue
            }
            set found [cell::enabling $description $pin $output]
            if {[llength $found] > 0} {
                set level [lsort -unique [lmap item $found {lindex $item 1}]]
                lappend arcs [dict create pin $pin output $output type three_state \
                    sense [expr {$level ? "positive_unate" : "negative_unate"}] when {} \
                    states [lmap item $found {lindex $item 0}] drives [lmap item $found {lindex $item 2}] \
                    on $level]
            }
        }
    }
    return $arcs
}

proc arcs::name {arc} {
    set text "[dict get $arc pin]-[dict get $arc output]"
    if {[llength [dict get $arc when]] > 0} {
        append text "-[string map {= _ " " -} [cell::label [dict get $arc when]]]"
    }
    return $text
}

proc arcs::state_name {state} {
    string map {= _ " " -} [cell::label $state]
}

# the side states chosen for the full grid, each with its index among the arc's states
proc arcs::chosen {arc} {
    set chosen {}
    set index 0
    foreach state [dict get $arc states] {
        if {[state_name $state] in [dict get $arc chosen]} {
            lappend chosen $index $state
        }
        incr index
    }
    return $chosen
}

# one instance of an arc deck, whose pin starts at the given level and moves once; an enabled
# output starts at the other rail
proc arcs::instance {description arc state index load id start} {
    set pin [dict get $arc pin]
    set output [dict get $arc output]
    set instance [dict create id $id pin $pin output $output state $state load $load start $start]
    if {[dict get $arc type] eq "three_state"} {
        set driven [lindex [dict get $arc drives] $index]
        dict set instance levels [list z $driven]
        dict set instance initial [expr {!$driven}]
        return $instance
    }
    set expression [dict get $description function $output]
    set before [cell::value $expression [concat $state [list [list $pin $start]]]]
    set after [cell::value $expression [concat $state [list [list $pin [expr {!$start}]]]]]
    dict set instance levels [list $before $after]
    return $instance
}

# an instance whose output a source holds at mid-rail while the pin turns the driver off: the
# disable delay is the time for the driver's current into it to fall to a tenth, which no load changes
proc arcs::hold {arc state index id current} {
    set driven [lindex [dict get $arc drives] $index]
    dict create id $id pin [dict get $arc pin] output [dict get $arc output] state $state \
        start [dict get $arc on] levels [list $driven z] hold 0.5 on_current $current
}

# every edge starts from the operating point of its own state: a combinational arc has a rising
# and a falling instance at each load, partners in leakage, and an enable arc one per load
proc arcs::instances {description arc state index loads first {current ""}} {
    set instances {}
    set id $first
    foreach load $loads {
        if {[dict get $arc type] eq "three_state"} {
            lappend instances [instance $description $arc $state $index $load $id [expr {![dict get $arc on]}]]
            incr id
            continue
        }
        set rising [instance $description $arc $state $index $load $id 0]
        set falling [instance $description $arc $state $index $load [expr {$id + 1}] 1]
        dict set rising partner [expr {$id + 1}]
        dict set falling partner $id
        lappend instances $rising $falling
        incr id 2
    }
    if {[dict get $arc type] eq "three_state"} {
        lappend instances [hold $arc $state $index $id $current]
    }
    return $instances
}

# the instances of one grid deck, those of one group of load indices; a three-state arc's held
# output goes with the group of the lightest load
proc arcs::group_instances {description arc state index group} {
    set current ""
    set three_state [expr {[dict get $arc type] eq "three_state"}]
    if {$three_state} {
        set current [lindex [dict get $arc on_current] $index]
    }
    if {[llength $group] == 0} {
        error "an empty group of loads"
    }
    set loads [lmap load_index $group {lindex [dict get $description loads] $load_index}]
    set instances [instances $description $arc $state $index $loads 0 $current]
    if {$three_state && 0 ni $group} {
        set instances [lrange $instances 0 end-1]
    }
    return $instances
}
