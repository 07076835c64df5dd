set char_root [file normalize [file join [file dirname [info script]] ..]]
source $char_root/gen/topology.tcl
foreach part {setup cell pool decks measure arcs liberty} {
    source [file join $char_root char $part.tcl]
}

namespace eval char {
    variable rounds 4
    variable work
    variable longest 400.0
    variable build [expr {[info exists ::env(CHAR_BUILD)] ? [file normalize $::env(CHAR_BUILD)] : [file join $char_root build]}]
}

# stops the cell and corner with one line naming cell, corner, arc and point
proc char::stop {context message} {
    return -code error "char: $context: $message"
}

# transient decks with their retries: a longer interval where an output had not settled, a finer
# step where an output edge was faster than five steps
proc char::transients {description corner netlist specs} {
    variable rounds
    variable longest
    set context "[dict get $description name] [dict get $corner name]"
    set done [dict create]
    for {set round 1} {[dict size $specs] > 0} {incr round} {
        set jobs [dict create]
        set timings [dict create]
        foreach key [dict keys $specs] {
            set spec [dict get $specs $key]
            set timing [decks::timing [dict get $spec slew] [dict get $spec interval] [dict get $spec step]]
            dict set timings $key $timing
            set lines {}
            set names {}
            foreach instance [dict get $spec instances] {
                if {[dict get $spec kind] eq "capacitance"} {
                    lassign [measure::charge $description $corner $instance $timing] more more_names
                } else {
                    lassign [measure::transient $description $corner $instance $timing] more more_names
                }
                lappend lines {*}$more
                lappend names {*}$more_names
            }
            set deck [decks::transient $description $corner $netlist "[dict get $description name] [dict get $spec label]" \
                [dict get $spec instances] $timing $lines]
            pool::prepare [dict get $spec folder] $corner $deck
            dict set jobs $key [list [dict get $spec folder] $names]
        }

        set results [pool::run $jobs]
        set next [dict create]
        foreach key [dict keys $specs] {
            set result [dict get $results $key]
            set spec [dict get $specs $key]
            set timing [dict get $timings $key]
            lassign $result status values
            set label [dict get $spec label]
            if {$status ne "ok"} {
                set point [point $spec $values]
                if {[string match "no result *out of interval*" $values] && $round < $rounds
                        && [dict get $spec interval] * 2 <= $longest} {
                    note $round $spec $timing "longer: $values"
                    dict set spec interval [expr {[dict get $spec interval] * 2}]
                    dict set next $key $spec
                    continue
                }
                stop $context "$label$point: $values ([dict get $spec folder]/run.log)"
            }
            set unsettled {}
            set fastest {}
            foreach instance [dict get $spec instances] {
                if {[dict get $spec kind] eq "capacitance"} {
                    if {[dict exists $values s1_[dict get $instance id]]} {
                        lappend fastest [expr {[dict get $values s1_[dict get $instance id]] * 1e9}]
                    }
                    continue
                }
                set edge [measure::edge $description $corner $instance $timing $values]
                if {![dict get $edge settled]} {
                    lappend unsettled [dict get $instance id]
                }
                if {[dict exists $edge slew] && ![dict exists $edge disable]} {
                    lappend fastest [dict get $edge slew]
                }
            }
            if {[llength $unsettled] > 0} {
                if {$round >= $rounds || [dict get $spec interval] * 2 > $longest} {
                    stop $context "$label[point $spec "_[lindex $unsettled 0]"]: output not settled\
                        within [decks::number [dict get $timing interval]] ns"
                }
                note $round $spec $timing "longer: instances $unsettled not settled"
                dict set spec interval [expr {[dict get $spec interval] * 2}]
                dict set next $key $spec
                continue
            }
            set fastest [tcl::mathfunc::min {*}$fastest [dict get $spec slew]]
            if {5 * [dict get $timing step] > $fastest * 1.0001} {
                if {$round >= $rounds} {
                    stop $context "$label: step [dict get $timing step] ns is over a fifth of a $fastest ns edge"
                }
                note $round $spec $timing "finer: an edge of $fastest ns"
                dict set spec step [expr {$fastest / 5.0 * 0.95}]
                dict set next $key $spec
                continue
            }
            note $round $spec $timing done
            dict set done $key [list $timing $values]
        }
        set specs $next
    }
    return $done
}

# one line a deck run in build/char/CELL/CORNER/runs.log
proc char::note {round spec timing outcome} {
    set channel [open [file join $char::work runs.log] a]
    puts $channel [join [list $round [dict get $spec label] [format %.3f [dict get $timing interval]] \
        [format %.5f [dict get $timing step]] $outcome] \t]
    close $channel
}

# the point that a failed result belongs to, from the instance number in its name
proc char::point {spec text} {
    if {![regexp {_(\d+)(\M|_)} $text -> id]} {
        return " slew [dict get $spec slew]"
    }
    foreach instance [dict get $spec instances] {
        if {[dict get $instance id] == $id} {
            set point " slew [dict get $spec slew]"
            if {[dict exists $instance load]} {
                append point " load [dict get $instance load]"
            }
            if {[llength [dict get $instance state]] > 0} {
                append point " ([cell::label [dict get $instance state]])"
            }
            return $point
        }
    }
    return " slew [dict get $spec slew]"
}

# the slowest side states of an arc at the compare points: one, or each that is slowest somewhere
proc char::slowest {delays} {
    set chosen {}
    dict for {point by_state} $delays {
        set worst ""
        dict for {state delay} $by_state {
            if {![string is double -strict $delay]} {
                error "slowest: delay '$delay' of $state at $point is not a number"
            }
            if {$worst eq "" || $delay > [dict get $by_state $worst]} {
                set worst $state
            }
        }
        if {$worst eq ""} {
            error "slowest: no delay at $point"
        }
        if {$worst ni $chosen} {
            lappend chosen $worst
        }
    }
    if {[llength $chosen] == 0} {
        error "slowest: no points"
    }
    return $chosen
}

# the largest of several values, with the key that gave it
proc char::largest {values} {
    set best ""
    dict for {key value} $values {
        if {![string is double -strict $value]} {
            error "largest: '$value' of $key is not a number"
        }
        if {$best eq "" || $value > [dict get $values $best]} {
            set best $key
        }
    }
    if {$best eq ""} {
        error "largest: no values"
    }
    return [list $best [dict get $values $best]]
}

proc char::characterise {cell corner_name} {
    global char_root
    set context "$cell $corner_name"
    if {[catch {setup::corner [file join $char_root signoff nest_slice.limits.toml] $corner_name} corner]} {
        stop $context $corner
    }
    set netlist [file join $char::build extracted $cell.spice]
    if {![file isfile $netlist]} {
        stop $context "netlist $netlist is missing"
    }
    set description [cell::describe [file join $char_root cells topology.tsv] \
        [file join $char::build lef $cell.lef] $cell]
    set work [file join $char::build char $cell $corner_name]
    file delete -force $work
    file mkdir $work
    set char::work $work
    set slews $::setup::slews
    set loads $::setup::loads
    set window $::setup::window
    set compare_slew [lindex $slews [lindex $::setup::compare_points 0 0]]
    set compare_loads [lmap point $::setup::compare_points {lindex $loads [lindex $point 1]}]

    # side states compared at two grid points
    set arcs [arcs::plan $description]
    set specs [dict create]
    set arc_number 0
    foreach arc $arcs {
        dict set specs compare$arc_number [dict create kind transient slew $compare_slew \
            interval [expr {$window + 1.0}] step [expr {min($compare_slew, 0.02) / 5.0}] \
            instances [compare_instances $description $arc $compare_loads] label "[arcs::name $arc] compare" \
            folder [file join $work [arcs::name $arc] compare]]
        incr arc_number
    }
    set compared [transients $description $corner $netlist $specs]

    set arc_number 0
    set plans {}
    set fastest_output {}
    foreach arc $arcs {
        lassign [dict get $compared compare$arc_number] timing values
        set delays [dict create]
        set fastest_state [dict create]
        set settle_time 0.0
        set currents {}
        foreach instance [compare_instances $description $arc $compare_loads] {
            set edge [measure::edge $description $corner $instance $timing $values]
            if {[dict exists $instance hold]} {
                lappend currents [dict get $values o1_[dict get $instance id]]
                continue
            }
            set state [arcs::state_name [dict get $instance state]]
            dict set delays "[dict get $instance load] [dict get $edge direction]" $state [dict get $edge delay]
            if {[dict get $instance load] == [lindex $compare_loads 0]} {
                lappend fastest_output [dict get $edge slew]
                set previous [expr {[dict exists $fastest_state $state] ? [dict get $fastest_state $state] : Inf}]
                dict set fastest_state $state [expr {min($previous, [dict get $edge slew])}]
            }
            set settle_time [expr {max($settle_time, [dict get $edge settle])}]
        }
        if {[dict get $arc type] eq "three_state"} {
            dict set arc on_current $currents
            set chosen [lmap state [dict get $arc states] {arcs::state_name $state}]
        } elseif {[catch {slowest $delays} chosen]} {
            stop $context "[arcs::name $arc]: $chosen"
        }
        dict set arc chosen $chosen
        dict set arc settle $settle_time
        dict set arc fastest $fastest_state
        lappend plans $arc
        incr arc_number
    }
    set fastest_output [tcl::mathfunc::min {*}$fastest_output]

    # full grids of the slowest states; output edges at slews below the compare point can be faster
    # than those seen there, and a deck whose edges beat its step runs again
    set specs [dict create]
    foreach arc $plans {
        foreach {index state} [arcs::chosen $arc] {
            set name [arcs::state_name $state]
            foreach slew $slews slew_index {0 1 2 3 4 5 6} {
                set interval [expr {max($window + 1.0, 1.25 * ([dict get $arc settle] - $compare_slew / 0.6 + $slew / 0.6) + 0.5)}]
                set margin [expr {$slew < $compare_slew ? 0.7 : 1.0}]
                set step [expr {min($slew, $margin * [dict get $arc fastest $name]) / 5.0}]
                dict set specs [list [arcs::name $arc] $name $slew_index] [dict create kind transient \
                    slew $slew interval $interval step $step \
                    instances [arcs::grid_instances $description $arc $state $index] \
                    label "[arcs::name $arc] [cell::label $state]" \
                    folder [file join $work [arcs::name $arc] $name.slew$slew_index]]
            }
        }
    }

    # pin capacitance in every state of the other inputs, three-state outputs with the driver off
    set slew $::setup::capacitance_slew
    foreach pin [concat [dict get $description inputs] [dict keys [dict get $description three_state]]] {
        dict set specs [list capacitance $pin] [dict create kind capacitance slew $slew interval [expr {$window + 1.0}] \
            step [expr {min($slew, $fastest_output) / 5.0}] instances [capacitance_instances $description $pin] \
            label "$pin capacitance" folder [file join $work capacitance.$pin]]
    }
    set grids [transients $description $corner $netlist $specs]

    # leakage from an operating point in every input state; a three-state output that is off is
    # held at each rail in turn, since left floating it settles where its stacks leak alike
    set instances {}
    set prints {}
    set id 0
    set vdd [dict get $corner vdd]
    foreach state [cell::states [dict get $description inputs]] {
        set holds {{}}
        dict for {output expression} [dict get $description three_state] {
            if {![cell::enabled $description $output $state]} {
                set holds [list [list $output 0] [list $output 1]]
            }
        }
        foreach hold $holds {
            set instance [dict create id $id state $state]
            set sum "-i(vvdd_$id) * $vdd"
            foreach input [dict get $description inputs] {
                if {[dict get [concat {*}$state] $input]} {
                    append sum " - i(v[decks::node $input $id]) * $vdd"
                }
            }
            if {[llength $hold] > 0} {
                dict set instance output [lindex $hold 0]
                dict set instance hold [lindex $hold 1]
                dict set instance held $hold
                if {[lindex $hold 1]} {
                    append sum " - i(v[decks::node [lindex $hold 0] $id]) * $vdd"
                }
            }
            lappend instances $instance
            lappend prints "let leakage_$id = $sum" "print leakage_$id"
            incr id
        }
    }
    set folder [file join $work leakage]
    pool::prepare $folder $corner [decks::operating_point $description $corner $netlist "$cell leakage" $instances $prints]
    set names [lmap instance $instances {format leakage_%d [dict get $instance id]}]
    lassign [dict get [pool::run [dict create leakage [list $folder $names]]] leakage] status values
    if {$status ne "ok"} {
        stop $context "leakage[point [dict create slew - instances $instances] $values]: $values ($folder/run.log)"
    }
    set leakage {}
    foreach instance $instances {
        set state [dict get $instance state]
        if {[dict exists $instance held]} {
            lappend state [dict get $instance held]
        }
        lappend leakage [list $state [expr {[dict get $values leakage_[dict get $instance id]] * 1e12}]]
    }

    return [list $description $corner $plans $grids $leakage $work]
}

proc char::compare_instances {description arc loads} {
    set instances {}
    set index 0
    foreach state [dict get $arc states] {
        lappend instances {*}[arcs::instances $description $arc $state $index $loads [llength $instances]]
        incr index
    }
    return $instances
}

# a rising and a falling instance in each state of the other inputs, partners in leakage
proc char::capacitance_instances {description pin} {
    set instances {}
    set id 0
    if {$pin in [dict get $description inputs]} {
        set states [cell::states [cell::others $description $pin]]
        set key pin
    } else {
        set states [lmap state [cell::states [dict get $description inputs]] {
            if {[cell::enabled $description $pin $state]} continue
            set state
        }]
        set key drive
    }
    foreach state $states {
        foreach start {0 1} {
            set instance [dict create id $id $key $pin start $start state $state output $pin \
                output_load [lindex $::setup::loads 0] partner [expr {$start ? $id - 1 : $id + 1}]]

            # an output that the edge moves, so that the step can be held to its edge too
            if {$key eq "pin"} {
                set before [concat $state [list [list $pin $start]]]
                set after [concat $state [list [list $pin [expr {!$start}]]]]
                dict for {output expression} [dict get $description function] {
                    if {[cell::enabled $description $output $before] && [cell::enabled $description $output $after]
                            && [cell::value $expression $before] != [cell::value $expression $after]} {
                        dict set instance moves [list $output [measure::direction \
                            [cell::value $expression $before] [cell::value $expression $after]]]
                    }
                }
            }
            lappend instances $instance
            incr id
        }
    }
    return $instances
}

proc char::write {file text} {
    file mkdir [file dirname $file]
    set channel [open $file.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $file.tmp $file
}

proc char::read_tsv {file} {
    if {![file isfile $file]} {
        error "$file: missing"
    }
    set channel [open $file r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [split [lindex $lines 0] \t]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set row [dict create]
        foreach key $header value [split $line \t] {
            dict set row $key $value
        }
        lappend rows $row
    }
    return $rows
}

# one cell at one corner: build/lib/CELL.CORNER.lib and its records under build/char
proc char::cell {cell corner_name} {
    set results [characterise $cell $corner_name]
    set work [lindex $results end]
    write [file join $work results.tcl] [list $results]\n
    fragment $cell $corner_name
}

# the fragment from the saved runs of a cell, so that it can be written again without ngspice
proc char::fragment {cell corner_name} {
    global char_root
    set context "$cell $corner_name"
    set file [file join $char::build char $cell $corner_name results.tcl]
    if {![file isfile $file]} {
        stop $context "no saved runs $file"
    }
    set channel [open $file r]
    set results [lindex [read $channel] 0]
    close $channel
    lassign $results description corner arcs grids leakage
    set work [file dirname $file]

    # tables of each arc and the records beside them
    set tables [dict create]
    set energy [list [join {arc state direction slew load delay_ns slew_ns settle_ns supply_fj internal_fj every_source_fj tail_ua} \t]]
    set slews_by_output [dict create]
    foreach arc $arcs {
        if {[catch {liberty::arc_tables $description $corner $arc $grids} arc_tables]} {
            stop $context "[arcs::name $arc]: $arc_tables"
        }
        dict set tables [arcs::name $arc] $arc_tables
        dict for {key entry} $arc_tables {
            lassign $key direction slew_index load_index
            if {[string match disable_* $direction]} {
                continue
            }
            lappend energy [join [list [arcs::name $arc] [dict get $entry state] $direction \
                [lindex $::setup::slews $slew_index] [lindex $::setup::loads $load_index] \
                [format %.5g [dict get $entry delay]] [format %.5g [dict get $entry slew]] \
                [format %.5g [dict get $entry settle]] [format %.5g [dict get $entry supply]] \
                [format %.5g [dict get $entry internal]] [format %.5g [dict get $entry every_source]] \
                [format %.4g [dict get $entry tail]]] \t]
            set output [dict get $arc output]
            set previous [expr {[dict exists $slews_by_output $output $load_index] ? [dict get $slews_by_output $output $load_index] : 0}]
            dict set slews_by_output $output $load_index [expr {max($previous, [dict get $entry slew])}]
        }
    }
    write [file join $work energy.tsv] [join $energy \n]\n

    set limits [list [join {output max_capacitance_pf} \t]]
    foreach output [dict get $description outputs] {
        set by_load [lmap load_index {0 1 2 3 4 5 6} {dict get $slews_by_output $output $load_index}]
        lappend limits [join [list $output [format %.5g [liberty::max_capacitance $by_load $::setup::max_transition]]] \t]
    }
    write [file join $work max_capacitance.tsv] [join $limits \n]\n

    # the output limits come from the slow corner, whichever corner this is
    set limit_file [file join $char::build char $cell $::setup::limit_corner max_capacitance.tsv]
    if {[catch {read_tsv $limit_file} rows]} {
        stop $context "max_capacitance needs $::setup::limit_corner first: $rows"
    }
    set max_capacitance [dict create]
    foreach row $rows {
        dict set max_capacitance [dict get $row output] [dict get $row max_capacitance_pf]
    }

    # pin capacitance, the largest state kept
    set capacitances [dict create]
    set records [list [join {pin state rise_ff fall_ff} \t]]
    dict for {key result} $grids {
        if {[lindex $key 0] ne "capacitance"} {
            continue
        }
        set pin [lindex $key 1]
        lassign $result timing values
        set rises [dict create]
        set falls [dict create]
        foreach instance [capacitance_instances $description $pin] {
            set label [cell::label [dict get $instance state]]
            dict set [expr {[dict get $instance start] ? "falls" : "rises"}] $label \
                [measure::capacitance $corner $instance $values]
        }
        set both [dict create]
        dict for {label rise} $rises {
            dict set both $label [expr {max($rise, [dict get $falls $label])}]
            lappend records [join [list $pin $label [format %.5g $rise] [format %.5g [dict get $falls $label]]] \t]
        }
        dict set capacitances $pin [list [expr {[lindex [largest $both] 1] * 1e-3}] \
            [expr {[lindex [largest $rises] 1] * 1e-3}] [expr {[lindex [largest $falls] 1] * 1e-3}]]
    }
    write [file join $work capacitance.tsv] [join $records \n]\n

    set records [list [join {state leakage_pw} \t]]
    foreach item $leakage {
        lappend records [join [list [cell::label [lindex $item 0]] [format %.5g [lindex $item 1]]] \t]
    }
    write [file join $work leakage.tsv] [join $records \n]\n

    set fragment [liberty::fragment $description $corner $arcs $tables $capacitances $leakage $max_capacitance]
    write [file join $char::build lib $cell.$corner_name.lib] $fragment
}


# the library of one corner from the fragments of its cells
proc char::merge {corner_name cells} {
    global char_root
    set corner [setup::corner [file join $char_root signoff nest_slice.limits.toml] $corner_name]
    set library ns_$corner_name
    set text "/* written by char/char.tcl from build/lib/CELL.$corner_name.lib, one fragment a cell */\n"
    append text [liberty::header $library $corner]
    foreach cell $cells {
        set file [file join $char::build lib $cell.$corner_name.lib]
        if {![file isfile $file]} {
            stop "$cell $corner_name" "fragment $file is missing"
        }
        set channel [open $file r]
        append text [read $channel]
        close $channel
    }
    append text "\}\n"
    write [file join $char::build lib $library.lib] $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        if {[lindex $argv 0] eq "merge"} {
            char::merge [lindex $argv 1] [lrange $argv 2 end]
        } elseif {[lindex $argv 0] eq "fragment" && [llength $argv] == 3} {
            char::fragment {*}[lrange $argv 1 end]
        } elseif {[llength $argv] == 2} {
            char::cell {*}$argv
        } else {
            error "usage: tclsh char/char.tcl CELL CORNER | fragment CELL CORNER | merge CORNER CELL..."
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
