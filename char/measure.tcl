namespace eval measure {}

proc measure::direction {from to} {
    expr {$to > $from ? "rise" : "fall"}
}

# .meas lines of one instance and the names they print; the energy window starts at the input
# edge and is read off the integrators that decks::instance adds
proc measure::transient {description corner instance timing} {
    if {[dict exists $instance hold]} {
        return [hold $corner $instance $timing]
    }
    set vdd [dict get $corner vdd]
    set id [dict get $instance id]
    set pin [decks::node [dict get $instance pin] $id]
    set output [decks::node [dict get $instance output] $id]
    set step [dict get $timing step]
    set time [dict get $timing start]
    set at [decks::number $time]n
    set until [decks::number [tail_time $timing]]n
    set input_direction [expr {[dict get $instance start] ? "fall" : "rise"}]
    lassign [dict get $instance levels] from to
    set from_level [expr {$from eq "z" ? !$to : $from}]
    set direction [direction $from_level $to]

    set lines {}
    lappend lines ".meas tran l1_$id find v($output) at=[decks::number [expr {[dict get $timing stop] - 2 * $step}]]n"
    lappend lines ".meas tran b1_$id find i(vvdd_$id) at=[decks::number [expr {$time - 2 * $step}]]n"
    lappend lines ".meas tran d1_$id trig v($pin) val=[expr {$vdd / 2}] $input_direction=1 td=$at\
        targ v($output) val=[expr {$vdd / 2}] $direction=1 td=$at"
    if {$direction eq "rise"} {
        lappend lines ".meas tran s1_$id trig v($output) val=[expr {0.2 * $vdd}] rise=1 td=$at\
            targ v($output) val=[expr {0.8 * $vdd}] rise=1 td=$at"
    } else {
        lappend lines ".meas tran s1_$id trig v($output) val=[expr {0.8 * $vdd}] fall=1 td=$at\
            targ v($output) val=[expr {0.2 * $vdd}] fall=1 td=$at"
    }
    set level [expr {$to ? (1 - $::setup::settle_tolerance) * $vdd : $::setup::settle_tolerance * $vdd}]
    lappend lines ".meas tran w1_$id when v($output)=$level $direction=1 td=$at"
    lappend lines ".meas tran qa1_$id find v(qvdd_$id) at=$at" ".meas tran qb1_$id find v(qvdd_$id) at=$until"
    lappend lines ".meas tran ia1_$id find v(qin_$id) at=$at" ".meas tran ib1_$id find v(qin_$id) at=$until"
    lappend lines ".meas tran t1_$id find i(vvdd_$id) at=$until"
    lappend lines ".meas tran p1_$id find par('[decks::input_power $description $id]') at=$until"
    set names [list l1_$id b1_$id d1_$id s1_$id w1_$id qa1_$id qb1_$id ia1_$id ib1_$id t1_$id p1_$id]
    return [list $lines $names]
}

# where the energies are read: the window's end, or two steps before the stop of a transient that
# ends sooner, from where the supply and input currents are carried on to the window's end
proc measure::tail_time {timing} {
    expr {min([dict get $timing start] + $::setup::window, [dict get $timing stop] - 2 * [dict get $timing step])}
}

# the current into the held output while enabled, and the time it takes to fall to a tenth once disabled
proc measure::hold {corner instance timing} {
    set vdd [dict get $corner vdd]
    set id [dict get $instance id]
    set pin [decks::node [dict get $instance pin] $id]
    set node [decks::node [dict get $instance output] $id]
    set time [dict get $timing start]
    set direction [expr {[dict get $instance start] ? "fall" : "rise"}]
    set lines [list ".meas tran o1_$id find i(v$node) at=[decks::number [expr {$time - 2 * [dict get $timing step]}]]n"]
    set names [list o1_$id]
    set current [dict get $instance on_current]
    if {$current ne ""} {
        set at [decks::number $time]n
        lappend lines ".meas tran x1_$id trig v($pin) val=[expr {$vdd / 2}] $direction=1 td=$at\
            targ i(v$node) val=[expr {0.1 * $current}] cross=1 td=$at"
        lappend lines ".meas tran y1_$id trig i(v$node) val=[expr {0.8 * $current}] cross=1 td=$at\
            targ i(v$node) val=[expr {0.2 * $current}] cross=1 td=$at"
        lappend names x1_$id y1_$id
    }
    return [list $lines $names]
}

# is the output within the settle tolerance of its rail
proc measure::settled {level target vdd} {
    foreach value [list $level $target $vdd] {
        if {![string is double -strict $value]} {
            error "settle: '$value' is not a number"
        }
    }
    expr {abs($level - $target * $vdd) <= $::setup::settle_tolerance * $vdd}
}

# delay, slew and energies of one instance's edge, in ns, fJ and uA
proc measure::edge {description corner instance timing values} {
    set id [dict get $instance id]
    if {[dict exists $instance hold]} {
        set driven [lindex [dict get $instance levels] 0]
        set disable [dict create settled 1 direction [expr {$driven ? "fall" : "rise"}] disable 1]
        if {[dict exists $values x1_$id]} {
            dict set disable delay [expr {[dict get $values x1_$id] * 1e9}]
            dict set disable slew [expr {[dict get $values y1_$id] * 1e9}]
        }
        return $disable
    }
    set vdd [dict get $corner vdd]
    set load [expr {[dict get $instance load] * 1e-12}]
    set window [expr {$::setup::window * 1e-9}]
    lassign [dict get $instance levels] from to
    set result [dict create]
    dict set result delay [expr {[dict get $values d1_$id] * 1e9}]
    dict set result slew [expr {[dict get $values s1_$id] * 1e9}]
    dict set result direction [direction [expr {$from eq "z" ? !$to : $from}] $to]
    dict set result settle [expr {[dict get $values w1_$id] * 1e9 - [dict get $timing start]}]
    dict set result settled [settled [dict get $values l1_$id] $to $vdd]

    # charge from VDD over the window less leakage, and the load's share of it; leakage is the
    # mean of the start state's and the end state's, which is the partner's start. A transient
    # that stops before the window's end carries its last supply and input currents on to it,
    # and counts as quiet only where the supply current above the end state's leakage, so
    # carried on, would add at most a hundredth of the charge (or 0.1 fC). An arc creeps where
    # at its stop that current over the whole window would add more than a two-hundredth (or
    # 0.02 fC), and then its grid runs the whole window
    set other [expr {[dict exists $instance partner] ? [dict get $instance partner] : $id}]
    set leakage [expr {-([dict get $values b1_$id] + [dict get $values b1_$other]) / 2.0}]
    set rest [expr {($::setup::window - ([tail_time $timing] - [dict get $timing start])) * 1e-9}]
    set charge [expr {([dict get $values qa1_$id] - [dict get $values qb1_$id]) * 1e-15
        - [dict get $values t1_$id] * $rest - $leakage * $window}]
    set excess [expr {abs([dict get $values t1_$id] - [dict get $values b1_$other]) * $rest}]
    dict set result quiet [expr {$excess <= max(0.01 * abs($charge), 1e-16)}]
    dict set result creeps [expr {abs([dict get $values t1_$id] - [dict get $values b1_$other]) * $window
        > max(0.005 * abs($charge), 2e-17)}]
    set share 0.0
    if {[dict get $result direction] eq "rise" && $load > 0} {
        set share [expr {min(1.0, max(0.0, $charge / ($load * $vdd)))}]
    }
    dict set result supply [expr {$charge * $vdd * 1e15}]
    dict set result internal [expr {($charge * $vdd - $share * $load * $vdd * $vdd) * 1e15}]
    set inputs [expr {([dict get $values ia1_$id] - [dict get $values ib1_$id]) * 1e-15
        - [dict get $values p1_$id] * $rest}]
    set stored [expr {[dict get $result direction] eq "rise" ? $load * $vdd * $vdd : 0.0}]
    dict set result every_source [expr {($charge * $vdd + $inputs - $stored) * 1e15}]
    dict set result tail [expr {(-[dict get $values t1_$id] + [dict get $values b1_$other]) * 1e6}]
    return $result
}

# charge into a pin over the window from its one edge
proc measure::charge {description corner instance timing} {
    set id [dict get $instance id]
    set pin [expr {[dict exists $instance pin] ? [dict get $instance pin] : [dict get $instance drive]}]
    set node [decks::node $pin $id]
    set time [dict get $timing start]
    set until [decks::number [tail_time $timing]]n
    set lines [list ".meas tran c1_$id integ i(v$node) from=[decks::number $time]n to=$until" \
        ".meas tran b1_$id find i(v$node) at=[decks::number [expr {$time - 2 * [dict get $timing step]}]]n" \
        ".meas tran e1_$id find i(v$node) at=$until"]
    set names [list c1_$id b1_$id e1_$id]
    if {[dict exists $instance moves]} {
        lassign [dict get $instance moves] output direction
        set output [decks::node $output $id]
        set vdd [dict get $corner vdd]
        lassign [expr {$direction eq "rise" ? [list 0.2 0.8] : [list 0.8 0.2]}] first last
        lappend lines ".meas tran s1_$id trig v($output) val=[expr {$first * $vdd}] $direction=1 td=[decks::number $time]n\
            targ v($output) val=[expr {$last * $vdd}] $direction=1 td=[decks::number $time]n"
        lappend names s1_$id
    }
    return [list $lines $names]
}

# charge over swing of one edge in fF, less the pin's DC current at both ends
proc measure::capacitance {corner instance timing values} {
    lassign [pin_charge $corner instance $timing $values] charge quiet
    return [expr {$charge / [dict get $corner vdd] * 1e15}]
}

# the charge into a pin over the window, less its DC current at both ends, and whether a deck
# that stopped sooner may carry its last pin current on to the window's end: it may where that
# current above the end state's would add at most a two-hundredth of the charge (or 0.01 fC)
proc measure::pin_charge {corner instance_name timing values} {
    upvar 1 $instance_name instance
    set id [dict get $instance id]
    set other [dict get $instance partner]
    set rest [expr {($::setup::window - ([tail_time $timing] - [dict get $timing start])) * 1e-9}]
    set leakage [expr {-([dict get $values b1_$id] + [dict get $values b1_$other]) / 2.0 * $::setup::window * 1e-9}]
    set charge [expr {-[dict get $values c1_$id] - [dict get $values e1_$id] * $rest - $leakage}]
    if {[dict get $instance start]} {
        set charge [expr {-$charge}]
    }
    set excess [expr {abs([dict get $values e1_$id] - [dict get $values b1_$other]) * $rest}]
    list $charge [expr {$excess <= max(0.005 * abs($charge), 1e-17)}]
}

# .meas lines of an input edge that leaves every output still: charge from VDD up to the window's
# end or the deck's stop, the current there, the standing current before the edge, and each driven
# output's level at the end
proc measure::still {corner instance timing} {
    set id [dict get $instance id]
    set step [dict get $timing step]
    set time [dict get $timing start]
    set until [decks::number [tail_time $timing]]n
    set lines [list ".meas tran e1_$id integ i(vvdd_$id) from=[decks::number $time]n to=$until" \
        ".meas tran b1_$id find i(vvdd_$id) at=[decks::number [expr {$time - 2 * $step}]]n" \
        ".meas tran t1_$id find i(vvdd_$id) at=$until"]
    set names [list e1_$id b1_$id t1_$id]
    set number 1
    foreach {output level} [dict get $instance levels] {
        lappend lines ".meas tran l${number}_$id find v([decks::node $output $id])\
            at=[decks::number [expr {[dict get $timing stop] - 2 * $step}]]n"
        lappend names l${number}_$id
        incr number
    }
    return [list $lines $names]
}

# energy of such an edge in fJ: from VDD over the window, less the mean standing current of the
# start state and of the end state, which is the partner's start; outputs off their level are
# listed. A deck that stops before the window's end carries its last supply current on to it, and
# is quiet only where that current above the end state's would add at most a hundredth of the
# charge (or 0.01 fC, a tenth of the grid's floor, as these charges are a few fC)
proc measure::still_energy {corner instance timing values} {
    set vdd [dict get $corner vdd]
    set id [dict get $instance id]
    set other [dict get $instance partner]
    set window [expr {$::setup::window * 1e-9}]
    foreach name [list e1_$id b1_$id t1_$id b1_$other] {
        if {![dict exists $values $name]} {
            error "no result $name"
        }
        if {![pool::number [dict get $values $name]]} {
            error "$name is '[dict get $values $name]', not a number"
        }
    }
    set rest [expr {($::setup::window - ([tail_time $timing] - [dict get $timing start])) * 1e-9}]
    set drawn [expr {-([dict get $values e1_$id] + [dict get $values t1_$id] * $rest) * $vdd}]
    set leakage [expr {-([dict get $values b1_$id] + [dict get $values b1_$other]) / 2.0 * $window * $vdd}]
    set excess [expr {abs([dict get $values t1_$id] - [dict get $values b1_$other]) * $rest}]
    set quiet [expr {$excess <= max(0.01 * abs(($drawn - $leakage) / $vdd), 1e-17)}]
    set moved {}
    set number 1
    foreach {output level} [dict get $instance levels] {
        set name l${number}_$id
        if {![dict exists $values $name]} {
            error "no result $name"
        }
        if {![settled [dict get $values $name] $level $vdd]} {
            lappend moved $output
        }
        incr number
    }
    dict create supply [expr {$drawn * 1e15}] leakage [expr {$leakage * 1e15}] \
        internal [expr {($drawn - $leakage) * 1e15}] moved $moved quiet $quiet
}
