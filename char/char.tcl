set char_root [file normalize [file join [file dirname [info script]] ..]]
source $char_root/gen/topology.tcl
foreach part {setup cell pool decks measure arcs liberty} {
    source [file join $char_root char $part.tcl]
}

namespace eval char {
    variable rounds 4
    variable work
    variable longest 400.0
    # seconds of ngspice for one instance and one step, and for loading the models of a deck,
    # read off the runs of the central cells
    variable step_cost 1.5e-4
    variable deck_cost 0.5
    variable tie 0.001
    variable tie_ns 0.0001
    variable build [expr {[info exists ::env(CHAR_BUILD)] ? [file normalize $::env(CHAR_BUILD)] : [file join $char_root build]}]
}

# stops the cell and corner with one line naming cell, corner, arc and point
proc char::stop {context message} {
    return -code error "char: $context: $message"
}

# transient decks with their retries: a longer interval where an output had not settled, a finer
# step where an output edge was faster than five steps. Decks of one slew and kind run together
# where that costs less, each on the finest step and the longest interval among them; a failed
# result sends its own deck round again, and the others go round unchanged
proc char::transients {description corner netlist specs} {
    variable rounds
    variable longest
    set context "[dict get $description name] [dict get $corner name]"
    set done [dict create]
    dict for {key spec} $specs {
        dict set specs $key round 1
    }
    while {[dict size $specs] > 0} {
        set jobs [dict create]
        set packs [dict create]
        foreach keys [pack $specs] {
            set first [lindex $keys 0]
            set members [lmap key $keys {dict get $specs $key}]
            set timing [decks::timing [dict get $specs $first slew] \
                [tcl::mathfunc::max {*}[lmap spec $members {dict get $spec interval}]] \
                [tcl::mathfunc::min {*}[lmap spec $members {dict get $spec step}]] [lead [dict get $specs $first]]]
            set lines {}
            set names {}
            set instances {}
            set offsets {}
            set member_names {}
            foreach spec $members {
                set offset [llength $instances]
                lappend offsets $offset
                set own {}
                foreach instance [shifted [dict get $spec instances] $offset] {
                    if {[dict get $spec kind] eq "capacitance"} {
                        lassign [measure::charge $description $corner $instance $timing] more more_names
                    } else {
                        lassign [measure::transient $description $corner $instance $timing] more more_names
                    }
                    lappend lines {*}$more
                    lappend names {*}$more_names
                    lappend own {*}$more_names
                    lappend instances $instance
                }
                lappend member_names $own
            }
            set title "[dict get $description name] [dict get $specs $first label]"
            if {[llength $keys] > 1} {
                append title " and [expr {[llength $keys] - 1}] more decks"
            }
            set folder [dict get $specs $first folder]
            pool::prepare $folder $corner [decks::transient $description $corner $netlist $title $instances $timing $lines]
            dict set jobs $first [list $folder $names]
            dict set packs $first [dict create keys $keys offsets $offsets names $member_names \
                timing $timing folder $folder]
        }

        set results [pool::run $jobs]
        set next [dict create]
        dict for {first pack} $packs {
            set timing [dict get $pack timing]
            set outcomes [unpack $specs $pack [dict get $results $first]]
            foreach key [dict get $pack keys] {
                set spec [dict get $specs $key]
                set round [dict get $spec round]
                set label [dict get $spec label]
                if {![dict exists $outcomes $key]} {
                    note $round $spec $timing "again alone: its deck failed naming none of its instances"
                    dict set spec alone 1
                    dict set next $key $spec
                    continue
                }
                lassign [dict get $outcomes $key] status values
                dict set spec round [expr {$round + 1}]
                if {$status ne "ok"} {
                    set point [point $spec $values]
                    if {[string match "no result *out of interval*" $values] && $round < $rounds
                            && [dict get $timing interval] * 2 <= $longest} {
                        note $round $spec $timing "longer: $values"
                        dict set spec interval [expr {[dict get $timing interval] * 2}]
                        dict set next $key $spec
                        continue
                    }
                    stop $context "$label$point: $values ([dict get $pack folder]/run.log)"
                }
                set unsettled {}
                set loud {}
                set creeping {}
                set fastest {}
                foreach instance [dict get $spec instances] {
                    if {[dict get $spec kind] eq "capacitance"} {
                        if {[dict exists $values s1_[dict get $instance id]]} {
                            lappend fastest [expr {[dict get $values s1_[dict get $instance id]] * 1e9}]
                        }
                        if {![lindex [measure::pin_charge $corner instance $timing $values] 1]} {
                            lappend loud [dict get $instance id]
                        }
                        continue
                    }
                    set edge [measure::edge $description $corner $instance $timing $values]
                    if {![dict get $edge settled]} {
                        lappend unsettled [dict get $instance id]
                    }
                    if {[dict exists $edge quiet] && ![dict get $edge quiet]} {
                        lappend loud [dict get $instance id]
                    }
                    if {[dict exists $spec creep_check] && [dict exists $edge creeps] && [dict get $edge creeps]} {
                        lappend creeping [dict get $instance id]
                    }
                    if {[dict exists $edge slew] && ![dict exists $edge disable]} {
                        lappend fastest [dict get $edge slew]
                    }
                }
                if {[llength $unsettled] > 0} {
                    if {$round >= $rounds || [dict get $timing interval] * 2 > $longest} {
                        stop $context "$label[point $spec "_[lindex $unsettled 0]"]: output not settled\
                            within [decks::number [dict get $timing interval]] ns"
                    }
                    note $round $spec $timing "longer: instances $unsettled not settled"
                    dict set spec interval [expr {[dict get $timing interval] * 2}]
                    dict set next $key $spec
                    continue
                }
                # a transient that stopped before the window's end while a current still flowed runs
                # again over the whole window
                if {[llength $loud] > 0 && [dict get $timing interval] < $::setup::whole_interval
                        && [dict exists $spec carried]} {
                    if {$round >= $rounds} {
                        stop $context "$label[point $spec "_[lindex $loud 0]"]: supply current still flowing\
                            at [decks::number [dict get $timing interval]] ns"
                    }
                    note $round $spec $timing "whole window: instances $loud still drawing current"
                    dict set spec interval [expr {$::setup::whole_interval}]
                    dict set next $key $spec
                    continue
                }
                # a compare deck that stopped while its supply current would still creep over the
                # window runs again over the whole window, where the creep is judged
                if {[llength $creeping] > 0 && [dict get $timing interval] < $::setup::whole_interval} {
                    if {$round >= $rounds} {
                        stop $context "$label[point $spec "_[lindex $creeping 0]"]: supply current still creeping\
                            at [decks::number [dict get $timing interval]] ns"
                    }
                    note $round $spec $timing "whole window: instances $creeping may creep"
                    dict set spec interval [expr {$::setup::whole_interval}]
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
        }
        set specs $next
    }
    return $done
}

# a deck's instances numbered on from an offset, partners with them
proc char::shifted {instances offset} {
    lmap instance $instances {
        dict set instance id [expr {[dict get $instance id] + $offset}]
        if {[dict exists $instance partner]} {
            dict set instance partner [expr {[dict get $instance partner] + $offset}]
        }
        set instance
    }
}

# each member's own results from a deck run together, numbered back from its offset: key {ok
# values} or key {error message}. A run that failed is read again for each member's own names, so
# that members whose results are all there go on; where a member's failure names none of its
# instances (an aborted run), no member gets an outcome and each runs alone. A single member
# takes any failure as its own
proc char::unpack {specs pack result} {
    lassign $result status values
    set keys [dict get $pack keys]
    if {$status ne "ok" && [llength $keys] == 1} {
        return [dict create [lindex $keys 0] $result]
    }
    set outcomes [dict create]
    foreach key $keys offset [dict get $pack offsets] names [dict get $pack names] {
        set from $offset
        set to [expr {$offset + [llength [dict get $specs $key instances]]}]
        if {$status ne "ok"} {
            lassign [pool::read_log [file join [dict get $pack folder] run.log] $names] own_status values
            if {$own_status ne "ok"} {
                if {![regexp {\m[a-z]+\d*_(\d+)\M} $values -> id] || $id < $from || $id >= $to} {
                    return [dict create]
                }
                dict set outcomes $key [list error [regsub -all -- "\\m(\[a-z\]+\\d*)_$id\\M" $values \
                    "\\1_[expr {$id - $from}]"]]
                continue
            }
        }
        set own [dict create]
        dict for {name value} $values {
            if {![regexp {^(.*)_(\d+)$} $name -> stem id]} {
                error "unpack: result '$name' names no instance"
            }
            if {$id >= $from && $id < $to} {
                dict set own ${stem}_[expr {$id - $from}] $value
            }
        }
        dict set outcomes $key [list ok $own]
    }
    return $outcomes
}

# the specs of a round as lists of keys, each list one deck: specs of one slew and kind are joined
# wherever one deck costs less than two, at the finest step and the longest interval of the two,
# the pair that saves most first; a spec that must run alone stays alone
proc char::pack {specs} {
    variable step_cost
    variable deck_cost
    set clusters {}
    set alone {}
    dict for {key spec} $specs {
        if {[dict exists $spec alone] && [dict get $spec alone]} {
            lappend alone [list $key]
            continue
        }
        lappend clusters [dict create keys [list $key] slew [dict get $spec slew] kind [dict get $spec kind] \
            step [dict get $spec step] interval [dict get $spec interval] \
            instances [llength [dict get $spec instances]]]
    }
    while 1 {
        set best ""
        set best_saving 0.0
        set count [llength $clusters]
        for {set i 0} {$i < $count} {incr i} {
            set a [lindex $clusters $i]
            for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
                set b [lindex $clusters $j]
                if {[dict get $a slew] != [dict get $b slew] || [dict get $a kind] ne [dict get $b kind]} {
                    continue
                }
                set step [expr {min([dict get $a step], [dict get $b step])}]
                set interval [expr {max([dict get $a interval], [dict get $b interval])}]
                set saving [expr {[deck_cost $a] + [deck_cost $b] - $deck_cost
                    - $step_cost * ([dict get $a instances] + [dict get $b instances]) * $interval / $step}]
                if {$saving > $best_saving + 1e-12} {
                    set best [list $i $j $step $interval]
                    set best_saving $saving
                }
            }
        }
        if {$best eq ""} {
            break
        }
        lassign $best i j step interval
        set a [lindex $clusters $i]
        set b [lindex $clusters $j]
        dict set a keys [concat [dict get $a keys] [dict get $b keys]]
        dict set a step $step
        dict set a interval $interval
        dict set a instances [expr {[dict get $a instances] + [dict get $b instances]}]
        set clusters [lreplace [lreplace $clusters $j $j] $i $i $a]
    }
    concat [lmap cluster $clusters {dict get $cluster keys}] $alone
}

# the estimated seconds of one deck
proc char::deck_cost {cluster} {
    variable step_cost
    variable deck_cost
    expr {$deck_cost + $step_cost * [dict get $cluster instances] * [dict get $cluster interval] / [dict get $cluster step]}
}

# the decks of an enable arc are a kind of their own, which runs only with its own kind, since its
# output is pulled to the other rail before a longer lead
proc char::kind {arc} {
    expr {[dict get $arc type] eq "three_state" ? "enable" : "transient"}
}

proc char::lead {spec} {
    if {[dict get $spec kind] ne "enable"} {
        return $::setup::lead
    }
    expr {$::setup::enable_lead + [dict get $spec slew] / 0.6 / 2.0}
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

# the slowest side states of an arc at the compare points: one, or each that is slowest somewhere;
# a state slower than the first by no more than a thousandth (or 0.1 ps) is a tie, since a state
# pin that the arc isolates gives the same figures to the fifth digit and would double the runs
proc char::slowest {delays} {
    set chosen {}
    dict for {point by_state} $delays {
        set worst ""
        dict for {state delay} $by_state {
            if {![string is double -strict $delay]} {
                error "slowest: delay '$delay' of $state at $point is not a number"
            }
            if {$worst eq "" || $delay > [dict get $by_state $worst] + max($char::tie * [dict get $by_state $worst], $char::tie_ns)} {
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
    set loads [dict get $description loads]
    set window $::setup::window
    set compare_slew [lindex $slews [lindex $::setup::compare_points 0 0]]
    set compare_loads [lmap point $::setup::compare_points {lindex $loads [lindex $point 1]}]

    # side states compared at two grid points, one deck a load, so that each deck's step comes
    # from its own edges; a light load's edges are seldom faster than 15 ps and a heavy load's
    # than 100 ps, and a deck whose edges beat its step runs again. An arc whose supply current
    # at the lightest load still creeps at the window's end runs its grid over the whole window;
    # the light deck stops soon after its edge and runs the whole window only where its current
    # there would creep
    set arcs [arcs::plan $description]
    set specs [dict create]
    set arc_number 0
    foreach arc $arcs {
        foreach load $compare_loads side {light heavy} guess {0.015 0.1} {
            dict set specs [list $arc_number $side] [dict create kind [kind $arc] slew $compare_slew \
                interval [expr {$side eq "light" ? $compare_slew / 0.6 + $::setup::compare_stop : $::setup::whole_interval}] \
                step [expr {min($compare_slew, $guess) / 5.0}] \
                instances [compare_instances $description $arc [list $load]] \
                label "[arcs::name $arc] compare $side" \
                folder [file join $work [arcs::name $arc] compare.$side]]
            if {$side eq "light"} {
                dict set specs [list $arc_number $side] creep_check 1
            }
        }
        incr arc_number
    }
    set compared [transients $description $corner $netlist $specs]

    set arc_number 0
    set plans {}
    set fastest_output {}
    foreach arc $arcs {
        set delays [dict create]
        set slews_seen [dict create]
        set fastest [dict create light {} heavy {}]
        set settle [dict create light 0.0 heavy 0.0]
        set currents {}
        set creeps 0
        foreach load $compare_loads side {light heavy} {
            lassign [dict get $compared [list $arc_number $side]] timing values
            foreach instance [compare_instances $description $arc [list $load]] {
                set edge [measure::edge $description $corner $instance $timing $values]
                if {[dict exists $instance hold]} {
                    if {$side eq "light"} {
                        lappend currents [dict get $values o1_[dict get $instance id]]
                    }
                    continue
                }
                set state [arcs::state_name [dict get $instance state]]
                set point "$load [dict get $edge direction]"
                dict set delays $point $state [dict get $edge delay]
                dict set slews_seen $point $state [dict get $edge slew]
                if {$side eq "light"} {
                    lappend fastest_output [dict get $edge slew]
                }
                set previous [expr {[dict exists $fastest $side $state] ? [dict get $fastest $side $state] : Inf}]
                dict set fastest $side $state [expr {min($previous, [dict get $edge slew])}]
                dict set settle $side [expr {max([dict get $settle $side], [dict get $edge settle])}]
                if {$side eq "light" && [dict get $edge creeps]} {
                    set creeps 1
                }
            }
        }
        # an enabling edge has no partner whose start is its end state, so nothing tells when its
        # currents have reached that state's leakage
        dict set arc whole [expr {$creeps || [dict get $arc type] eq "three_state"}]
        if {[dict get $arc type] eq "three_state"} {
            dict set arc on_current $currents
            set chosen [lmap state [dict get $arc states] {arcs::state_name $state}]
        } elseif {[catch {slowest $delays} chosen] || [catch {slowest $slews_seen} by_slew]} {
            stop $context "[arcs::name $arc]: [expr {[info exists by_slew] ? $by_slew : $chosen}]"
        } else {
            # the table's slews come from the slowest edges, which another state can give
            foreach state $by_slew {
                if {$state ni $chosen} {
                    lappend chosen $state
                }
            }
        }
        unset -nocomplain by_slew
        dict set arc chosen $chosen
        dict set arc settle $settle
        dict set arc fastest $fastest
        dict set arc creeps $creeps
        lappend plans $arc
        incr arc_number
    }
    set fastest_output [tcl::mathfunc::min {*}$fastest_output]

    # full grids of the chosen states; each slew's loads are split into the decks that cost least,
    # each deck's step from its own fastest edge, estimated on a straight line in load between the
    # compare points; output edges at slews below the compare point can be faster than those seen there
    set specs [dict create]
    set light_load [lindex $compare_loads 0]
    set heavy_load [lindex $compare_loads end]
    set planned {}
    foreach arc $plans {
        set groups [dict create]
        foreach {index state} [arcs::chosen $arc] {
            set name [arcs::state_name $state]
            foreach slew $slews slew_index {0 1 2 3 4 5 6} {
                set estimates {}
                foreach load $loads load_index {0 1 2 3 4 5 6} {
                    # a step that comes from a heavier load's slower edge is held to a tenth of it,
                    # since a fifth moved delays by 1.4% against the lightest load's finer step
                    set margin [expr {$slew < $compare_slew ? 0.5 : ($load_index == 0 ? 1.0 : 0.5)}]
                    set fast [between [dict get $arc fastest light $name] [dict get $arc fastest heavy $name] \
                        $light_load $heavy_load $load]
                    set settle_time [between [dict get $arc settle light] [dict get $arc settle heavy] \
                        $light_load $heavy_load $load]
                    # an arc that reaches its end state's leakage stops soon after its edges, and one
                    # whose current at the lightest load still creeps at the window's end runs the
                    # whole window
                    set edges [expr {$settle_time - $compare_slew / 0.6 + $slew / 0.6}]
                    if {[dict get $arc whole]} {
                        set interval [expr {max($::setup::whole_interval, 1.25 * $edges + 0.5)}]
                    } else {
                        set interval [expr {$slew / 0.6 + $::setup::tail_settles * max($settle_time - $compare_slew / 0.6, 0.0)
                            + $::setup::tail_pad}]
                    }
                    # at the lightest load an output edge can beat the input ramp itself
                    set ramp_share [expr {$load_index == 0 ? 0.7 : 1.0}]
                    lappend estimates [list $load_index [expr {min($ramp_share * $slew / 5.0, $margin * $fast / 5.0, $::setup::grid_step)}] \
                        $interval]
                }
                set chosen_groups [cheapest_groups $estimates]
                dict set groups $name $slew_index $chosen_groups
                foreach group $chosen_groups {
                    set group_loads [lmap load_index $group {lindex $loads $load_index}]
                    set step [tcl::mathfunc::min {*}[lmap load_index $group {lindex $estimates $load_index 1}]]
                    set interval [tcl::mathfunc::max {*}[lmap load_index $group {lindex $estimates $load_index 2}]]
                    dict set specs [list [arcs::name $arc] $name $slew_index $group] [dict create kind [kind $arc] \
                        slew $slew interval $interval step $step carried 1 \
                        instances [arcs::group_instances $description $arc $state $index $group] \
                        label "[arcs::name $arc] [cell::label $state] loads [join $group_loads {, }]" \
                        folder [file join $work [arcs::name $arc] $name.slew$slew_index.loads[join $group {}]]]
                }
            }
        }
        dict set arc groups $groups
        lappend planned $arc
    }
    set plans $planned

    # pin capacitance in every state of the other inputs, three-state outputs with the driver off;
    # a deck stops at 4 ns and runs again over the whole window where a pin current still flows,
    # and runs the whole window at once in a cell with an arc that creeps or where an edge leaves
    # a three-state output off
    set slew $::setup::capacitance_slew
    set creeping [expr {1 in [lmap arc $plans {dict get $arc creeps}]}]
    foreach pin [concat [dict get $description inputs] [dict keys [dict get $description three_state]]] {
        set instances [capacitance_instances $description $pin]
        set off [lmap instance $instances {leaves_off $description $instance}]
        dict set specs [list capacitance $pin] [dict create kind capacitance slew $slew \
            interval [expr {$creeping || 1 in $off ? $::setup::whole_interval : 4.0}] carried 1 \
            step [expr {min($slew, 0.8 * $fastest_output) / 5.0}] instances $instances \
            label "$pin capacitance" folder [file join $work capacitance.$pin]]
    }
    set grids [transients $description $corner $netlist $specs]

    # energy of input edges that leave every output still
    set input_energy [input_energy $description $corner $netlist $work $creeping]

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

    return [list $description $corner $plans $grids $leakage $input_energy $work]
}

# the split of a slew's loads, in index order, into decks that cost least: a deck's time is about
# its instances times its steps, and each deck costs a fixed time for loading the models
proc char::cheapest_groups {estimates} {
    variable step_cost
    variable deck_cost
    set count [llength $estimates]
    if {$count == 0} {
        error "cheapest_groups: no loads"
    }
    foreach estimate $estimates {
        if {[llength $estimate] != 3} {
            error "cheapest_groups: '$estimate' is not a load, a step and an interval"
        }
        foreach value [lrange $estimate 1 2] {
            if {![string is double -strict $value] || $value <= 0} {
                error "cheapest_groups: '$value' of load [lindex $estimate 0] is not a positive number"
            }
        }
    }
    set best ""
    set best_cost Inf
    for {set cuts 0} {$cuts < (1 << ($count - 1))} {incr cuts} {
        set groups {}
        set group {}
        set cost 0.0
        for {set position 0} {$position < $count} {incr position} {
            lappend group $position
            if {$position == $count - 1 || ($cuts >> $position) & 1} {
                set step [tcl::mathfunc::min {*}[lmap member $group {lindex $estimates $member 1}]]
                set interval [tcl::mathfunc::max {*}[lmap member $group {lindex $estimates $member 2}]]
                set cost [expr {$cost + $deck_cost + $step_cost * 2 * [llength $group] * $interval / $step}]
                lappend groups [lmap member $group {lindex $estimates $member 0}]
                set group {}
            }
        }
        if {$cost < $best_cost - 1e-12} {
            set best $groups
            set best_cost $cost
        }
    }
    return $best
}

# a figure on the straight line between two loads, held to the nearer end outside them
proc char::between {at_light at_heavy light heavy load} {
    foreach value [list $at_light $at_heavy] {
        if {![string is double -strict $value]} {
            error "between: '$value' is not a number"
        }
    }
    set share [expr {max(0.0, min(1.0, double($load - $light) / ($heavy - $light)))}]
    expr {$at_light + $share * ($at_heavy - $at_light)}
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

# does an edge leave a three-state output off before and after it, or drive an output that is
# off: the off stack's nodes then drift for far longer than the window, as ns_tinv_1's did
proc char::leaves_off {description instance} {
    if {[dict exists $instance drive]} {
        return 1
    }
    set pin [dict get $instance pin]
    set before [concat [dict get $instance state] [list [list $pin [dict get $instance start]]]]
    set after [concat [dict get $instance state] [list [list $pin [expr {![dict get $instance start]}]]]]
    foreach output [dict keys [dict get $description three_state]] {
        if {![cell::enabled $description $output $before] && ![cell::enabled $description $output $after]} {
            return 1
        }
    }
    return 0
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
                output_load [lindex [dict get $description loads] 0] partner [expr {$start ? $id - 1 : $id + 1}]]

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

# every pin in every side state in which its edges leave each output still, in input order
proc char::input_energy_plan {description} {
    set plan {}
    foreach pin [dict get $description inputs] {
        foreach state [cell::still $description $pin] {
            lappend plan [list $pin $state]
        }
    }
    return $plan
}

# a rising and a falling edge of each planned pin, partners in leakage, with every output on the
# lightest load
proc char::input_energy_instances {description plan slew_index} {
    set instances {}
    set id 0
    foreach item $plan {
        lassign $item pin state
        set levels {}
        dict for {output expression} [dict get $description function] {
            set before [concat $state [list [list $pin 0]]]
            if {[cell::enabled $description $output $before]} {
                lappend levels $output [cell::value $expression $before]
            }
        }
        foreach start {0 1} {
            lappend instances [dict create id $id pin $pin start $start state $state \
                output_load [lindex [dict get $description loads] 0] partner [expr {$start ? $id - 1 : $id + 1}] \
                slew_index $slew_index levels $levels]
            incr id
        }
    }
    return $instances
}

# the step stays within 50 ps even on slow ramps, because a mux's select inverter still switches
# inside the cell: a fifth of a 2.5074 ns ramp missed about a tenth of ns_mux2_tg_1's S energy,
# and 50 ps moved it by 0.02 fJ of 11 fJ against 19 ps. A deck stops the grid's pad after its
# ramp, or runs the whole window
proc char::input_energy_timing {slew {whole 0}} {
    set interval [expr {$whole ? $::setup::whole_interval : $slew / 0.6 + $::setup::tail_pad}]
    decks::timing $slew $interval [expr {min($slew / 5.0, $::setup::still_step)}] $::setup::lead
}

# one deck a slew holds every planned edge, since a deck of several slews runs the slower ones on
# the fastest one's step; a deck that stopped while a current still flowed runs the whole window,
# and runs it at once in a cell with an arc that creeps or where an edge leaves a three-state
# output off, whose floating node still drew 3.8 nA at 10 ns in ns_tinv_1
proc char::input_energy {description corner netlist work {creeping 0}} {
    set context "[dict get $description name] [dict get $corner name]"
    set plan [input_energy_plan $description]
    if {[llength $plan] == 0} {
        return {}
    }
    set specs [dict create]
    foreach slew $::setup::slews slew_index {0 1 2 3 4 5 6} {
        set instances [input_energy_instances $description $plan $slew_index]
        set off [lmap instance $instances {leaves_off $description $instance}]
        dict set specs $slew_index [dict create label "input energy slew $slew" slew $slew \
            whole [expr {$creeping || 1 in $off}] instances $instances \
            folder [file join $work input_energy slew$slew_index]]
    }
    set runs [dict create]
    for {set round 1} {[dict size $specs] > 0} {incr round} {
        set jobs [dict create]
        dict for {slew_index spec} $specs {
            set timing [input_energy_timing [dict get $spec slew] [dict get $spec whole]]
            dict set specs $slew_index timing $timing
            set lines {}
            set names {}
            foreach instance [dict get $spec instances] {
                lassign [measure::still $corner $instance $timing] more more_names
                lappend lines {*}$more
                lappend names {*}$more_names
            }
            pool::prepare [dict get $spec folder] $corner [decks::transient $description $corner $netlist \
                "[dict get $description name] [dict get $spec label]" [dict get $spec instances] $timing $lines]
            dict set jobs $slew_index [list [dict get $spec folder] $names]
        }
        set results [pool::run $jobs]
        set next [dict create]
        dict for {slew_index spec} $specs {
            lassign [dict get $results $slew_index] status values
            if {$status ne "ok"} {
                stop $context "[input_energy_point $spec $values]: $values ([dict get $spec folder]/run.log)"
            }
            if {[catch {elapsed [file join [dict get $spec folder] run.log]} seconds]} {
                stop $context "[dict get $spec label]: $seconds"
            }
            set loud {}
            foreach instance [dict get $spec instances] {
                if {[catch {measure::still_energy $corner $instance [dict get $spec timing] $values} energy]} {
                    stop $context "[input_energy_point $spec $energy]: $energy ([dict get $spec folder]/run.log)"
                }
                if {![dict get $energy quiet]} {
                    lappend loud [dict get $instance id]
                }
            }
            if {[llength $loud] > 0 && ![dict get $spec whole]} {
                note $round $spec [dict get $spec timing] "whole window: instances $loud still drawing current"
                dict set spec whole 1
                dict set next $slew_index $spec
                continue
            }
            note $round $spec [dict get $spec timing] "done in $seconds s"
            dict set runs $slew_index [dict create slew [dict get $spec slew] timing [dict get $spec timing] \
                instances [dict get $spec instances] values $values seconds $seconds]
        }
        set specs $next
    }
    set runs [lmap slew_index [lsort -integer [dict keys $runs]] {dict get $runs $slew_index}]
    if {[catch {input_energy_tables $description $corner $runs} message]} {
        stop $context "input energy: $message"
    }
    return $runs
}

# the pin, state and slew that a failed result belongs to, or the deck's slew
proc char::input_energy_point {spec text} {
    if {[regexp {[a-z]\d+_(\d+)\M} $text -> id]} {
        foreach instance [dict get $spec instances] {
            if {[dict get $instance id] == $id} {
                set state [cell::label [dict get $instance state]]
                return "[dict get $instance pin] energy ($state) slew [dict get $spec slew]"
            }
        }
    }
    return "input energy slew [dict get $spec slew]"
}

# ngspice's own count of a run's seconds
proc char::elapsed {log} {
    if {![file isfile $log]} {
        error "no log $log"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^Total elapsed time \(seconds\) = *(\S+)} $text -> seconds] || ![pool::number $seconds]} {
        error "$log gives no elapsed time"
    }
    return $seconds
}

# energies by pin and state, each a rise and a fall row over the slews, from the saved runs; a
# planned edge without its run or an output that moved fails
proc char::input_energy_tables {description corner runs} {
    set found [dict create]
    foreach run $runs {
        foreach instance [dict get $run instances] {
            set direction [expr {[dict get $instance start] ? "fall" : "rise"}]
            set point "[dict get $instance pin] $direction ([cell::label [dict get $instance state]]) at slew\
                [lindex $::setup::slews [dict get $instance slew_index]]"
            if {[catch {measure::still_energy $corner $instance [dict get $run timing] [dict get $run values]} energy]} {
                error "$point: $energy"
            }
            if {[llength [dict get $energy moved]] > 0} {
                error "$point moved [join [dict get $energy moved] ,]"
            }
            set key [list [dict get $instance pin] [dict get $instance state] $direction [dict get $instance slew_index]]
            dict set found $key $energy
        }
    }
    set tables [dict create]
    foreach item [input_energy_plan $description] {
        lassign $item pin state
        foreach direction {rise fall} {
            set row {}
            foreach slew $::setup::slews slew_index {0 1 2 3 4 5 6} {
                set key [list $pin $state $direction $slew_index]
                if {![dict exists $found $key]} {
                    error "no $direction energy of $pin ([cell::label $state]) at slew $slew"
                }
                lappend row [dict get $found $key]
            }
            dict set tables [list $pin $state] $direction $row
        }
    }
    return $tables
}

proc char::input_energy_records {tables} {
    set records [list [join {pin state direction slew supply_fj leakage_fj internal_fj} \t]]
    dict for {key directions} $tables {
        lassign $key pin state
        dict for {direction row} $directions {
            foreach slew $::setup::slews energy $row {
                lappend records [join [list $pin [cell::label $state] $direction $slew \
                    [format %.5g [dict get $energy supply]] [format %.5g [dict get $energy leakage]] \
                    [format %.5g [dict get $energy internal]]] \t]
            }
        }
    }
    return [join $records \n]\n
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

# the runs of one cell at one corner, saved in build/char/CELL/CORNER/results.tcl with the
# seconds they took
proc char::run {cell corner_name} {
    set started [clock milliseconds]
    set results [characterise $cell $corner_name]
    set work [lindex $results end]
    write [file join $work seconds] [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]]\n
    write [file join $work results.tcl] [list $results]\n
}

# one cell at one corner: build/lib/CELL.CORNER.lib and its records under build/char
proc char::cell {cell corner_name} {
    run $cell $corner_name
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
    if {[llength $results] != 7} {
        stop $context "saved runs $file hold no input energy; characterise the cell again"
    }
    lassign $results description corner arcs grids leakage input_energy
    if {![dict exists $description loads]} {
        stop $context "saved runs $file hold no load index; characterise the cell again"
    }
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
                [lindex $::setup::slews $slew_index] [lindex [dict get $description loads] $load_index] \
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
        lappend limits [join [list $output [format %.5g [liberty::max_capacitance $by_load $::setup::max_transition [dict get $description loads]]]] \t]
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
                [measure::capacitance $corner $instance $timing $values]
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

    # input edges that leave every output still
    if {[catch {input_energy_tables $description $corner $input_energy} still]} {
        stop $context "input energy: $still"
    }
    write [file join $work input_energy.tsv] [input_energy_records $still]

    set fragment [liberty::fragment $description $corner $arcs $tables $capacitances $leakage $max_capacitance $still]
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
        } elseif {[lindex $argv 0] eq "run" && [llength $argv] == 3} {
            char::run {*}[lrange $argv 1 end]
        } elseif {[llength $argv] == 2} {
            char::cell {*}$argv
        } else {
            error "usage: tclsh char/char.tcl CELL CORNER | run CELL CORNER | fragment CELL CORNER | merge CORNER CELL..."
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
