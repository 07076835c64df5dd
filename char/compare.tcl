set compare_root [file normalize [file join [file dirname [info script]] ..]]
source $compare_root/gen/topology.tcl
source $compare_root/char/setup.tcl
source $compare_root/char/cell.tcl
source $compare_root/char/pool.tcl
source $compare_root/char/liberty_reader.tcl

# a drive-N cell is compared at the kit's index slew and N times its index load
namespace eval compare {
    variable slew 0.0966
    variable load 0.0234
    variable table [file join $compare_root cells topology.tsv]
}

proc compare::numbers {arguments context} {
    set values {}
    foreach argument $arguments {
        foreach value [split $argument ,] {
            set value [string trim $value]
            if {![pool::number $value]} {
                error "$context: '$value' is not a number"
            }
            lappend values $value
        }
    }
    return $values
}

# the place of a point between two index values, as the lower position and the share of the step
proc compare::bracket {index point context} {
    set count [llength $index]
    for {set position 0} {$position < $count - 1} {incr position} {
        set low [lindex $index $position]
        set high [lindex $index [expr {$position + 1}]]
        if {$point >= $low && $point <= $high} {
            return [list $position [expr {($point - $low) / ($high - $low)}]]
        }
    }
    error "$context: $point lies outside the index [lindex $index 0] to [lindex $index end]"
}

# a table's value at an input transition and a load, by straight lines between index points
proc compare::interpolate {index_1 index_2 rows slew load context} {
    if {[llength $rows] != [llength $index_1]} {
        error "$context: [llength $rows] rows for [llength $index_1] input transitions"
    }
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            error "$context: a row of [llength $row] values for [llength $index_2] loads"
        }
    }
    lassign [bracket $index_1 $slew "$context input transition"] row share_1
    lassign [bracket $index_2 $load "$context load"] column share_2
    set corners {}
    foreach r [list $row [expr {$row + 1}]] {
        foreach c [list $column [expr {$column + 1}]] {
            lappend corners [lindex $rows $r $c]
        }
    }
    lassign $corners v00 v01 v10 v11
    set low [expr {$v00 + ($v01 - $v00) * $share_2}]
    set high [expr {$v10 + ($v11 - $v10) * $share_2}]
    expr {$low + ($high - $low) * $share_1}
}

# index and rows of one table group, with the template's index where the table states none
proc compare::table_of {library group context} {
    set templates [liberty_reader::children $library lu_table_template [dict get $group name]]
    set axes {}
    set indices {}
    foreach number {1 2} {
        if {[dict exists $group complex index_$number]} {
            lappend indices [numbers [dict get $group complex index_$number] $context]
        } elseif {[llength $templates] == 1 && [dict exists [lindex $templates 0] complex index_$number]} {
            lappend indices [numbers [dict get [lindex $templates 0] complex index_$number] $context]
        } else {
            error "$context: no index_$number"
        }
    }
    if {[llength $templates] == 1} {
        set axes [list [liberty_reader::attribute [lindex $templates 0] variable_1] \
            [liberty_reader::attribute [lindex $templates 0] variable_2]]
    }
    if {$axes ne {input_net_transition total_output_net_capacitance}} {
        error "$context: template [dict get $group name] has variables '$axes'"
    }
    if {![dict exists $group complex values]} {
        error "$context: no values"
    }
    set rows [lmap row [dict get $group complex values] {numbers [list $row] $context}]
    concat $indices [list $rows]
}

proc compare::cell {library path name} {
    set found [liberty_reader::children $library cell $name]
    if {[llength $found] != 1} {
        error "$path: [llength $found] cells $name, not one"
    }
    lindex $found 0
}

# the largest delay (cell_rise, cell_fall) or slew (rise_ and fall_transition) of a cell's
# combinational and enable arcs at the point, with the arc that gives it; a table is read at the
# load plus its kind's shift, where a table's index holds more than the external load
proc compare::worst {library path name kinds slew load {shifts {}}} {
    set best ""
    foreach pin [liberty_reader::children [cell $library $path $name] pin] {
        foreach timing [liberty_reader::children $pin timing] {
            set type [liberty_reader::attribute $timing timing_type combinational]
            if {$type ne "combinational" && ![string match three_state_enable* $type]} {
                continue
            }
            foreach kind $kinds {
                foreach group [liberty_reader::children $timing $kind] {
                    set label "[liberty_reader::attribute $timing related_pin] $kind"
                    set context "$path: $name [dict get $pin name] $label"
                    lassign [table_of $library $group $context] index_1 index_2 rows
                    set shift [expr {[dict exists $shifts $kind] ? [dict get $shifts $kind] : 0.0}]
                    set value [interpolate $index_1 $index_2 $rows $slew [expr {$load + $shift}] $context]
                    if {$best eq "" || $value > [lindex $best 0]} {
                        set best [list $value $label]
                    }
                }
            }
        }
    }
    if {$best eq ""} {
        error "$path: $name has no [join $kinds { or }] at all"
    }
    return $best
}

# the kit indexes a three-state output's tables by the external load plus the output's own
# capacitance for that edge (sg13g2_einvn_2's first rise point is 0.001 pF plus its Z
# rise_capacitance of 0.00456375 pF), while the project's tables take the external load alone
proc compare::own_shifts {library path name pin} {
    set found [liberty_reader::children [cell $library $path $name] pin $pin]
    if {[llength $found] != 1} {
        error "$path: $name has [llength $found] pins $pin, not one"
    }
    set shifts {}
    foreach edge {rise fall} {
        set value [liberty_reader::attribute [lindex $found 0] ${edge}_capacitance]
        if {![pool::number $value]} {
            error "$path: $name pin $pin ${edge}_capacitance '$value' is not a number"
        }
        lappend shifts cell_$edge $value ${edge}_transition $value
    }
    return $shifts
}

proc compare::capacitance {library path name pin} {
    set found [liberty_reader::children [cell $library $path $name] pin $pin]
    if {[llength $found] != 1} {
        error "$path: $name has [llength $found] pins $pin, not one"
    }
    set value [liberty_reader::attribute [lindex $found 0] capacitance]
    if {![pool::number $value]} {
        error "$path: $name pin $pin capacitance '$value' is not a number"
    }
    return $value
}

# mean leakage of the states with the driver on and with it off, by each group's when; a side
# that the file gives no state of is empty
proc compare::leakage {library path name enable} {
    set on {}
    set off {}
    foreach group [liberty_reader::children [cell $library $path $name] leakage_power] {
        set when [liberty_reader::attribute $group when]
        set value [liberty_reader::attribute $group value]
        if {![pool::number $value]} {
            error "$path: $name leakage '$value' when '$when' is not a number"
        }
        if {[regexp "(^|&)!${enable}(&|\$)" $when]} {
            lappend on $value
        } elseif {[regexp "(^|&)${enable}(&|\$)" $when]} {
            lappend off $value
        } else {
            error "$path: $name leakage when '$when' names no state of $enable"
        }
    }
    lmap side [list $on $off] {
        expr {[llength $side] > 0 ? [tcl::mathop::+ {*}$side] / [llength $side] : ""}
    }
}

proc compare::figure {value format} {
    expr {$value eq "" ? "-" : [format $format $value]}
}

# one row a cell and corner: ours, the kit's and their ratio
proc compare::row {ours ours_path kit kit_path name kit_name corner} {
    variable slew
    variable load
    set point [expr {[cell::drive $name] * $load}]
    set ours_cell [cell $ours $ours_path $name]
    set kit_cell [cell $kit $kit_path $kit_name]
    set area [liberty_reader::attribute $ours_cell area]
    set kit_area [liberty_reader::attribute $kit_cell area]
    lassign [worst $ours $ours_path $name {cell_rise cell_fall} $slew $point] delay delay_arc
    set shifts [own_shifts $kit $kit_path $kit_name Z]
    lassign [worst $kit $kit_path $kit_name {cell_rise cell_fall} $slew $point $shifts] kit_delay
    lassign [worst $ours $ours_path $name {rise_transition fall_transition} $slew $point] transition
    lassign [worst $kit $kit_path $kit_name {rise_transition fall_transition} $slew $point $shifts] kit_transition
    lassign [leakage $ours $ours_path $name TE_B] on off
    lassign [leakage $kit $kit_path $kit_name TE_B] kit_on kit_off
    list $name $kit_name $corner [figure $area %.3f]/[figure $kit_area %.3f] \
        [format %.4f $delay]/[format %.4f $kit_delay] [format %.2f [expr {$delay / $kit_delay}]] $delay_arc \
        [format %.4f $transition]/[format %.4f $kit_transition] \
        [format %.2f [expr {[capacitance $ours $ours_path $name A] * 1000}]]/[format %.2f [expr {[capacitance $kit $kit_path $kit_name A] * 1000}]] \
        [format %.2f [expr {[capacitance $ours $ours_path $name TE_B] * 1000}]]/[format %.2f [expr {[capacitance $kit $kit_path $kit_name TE_B] * 1000}]] \
        [figure $on %.1f]/[figure $kit_on %.1f] [figure $off %.1f]/[figure $kit_off %.1f] [figure $point %.4g]
}

proc compare::report {rows commit} {
    set lines [list "<!-- written by char/compare.tcl (make compare) from lib/ at commit $commit and the kit's sg13g2_stdcell Liberty -->" ""]
    lappend lines "# Tri-state drivers against the kit" ""
    lappend lines "Each figure is ours/the kit's, at 0.0966 ns and N times 0.0234 pF for a drive-N cell, read off each table by straight lines between its index points, the kit's at that load plus its Z capacitance for the edge, since its three-state tables are indexed so. Delay and slew are the largest over the A to Z and enable arcs. Capacitance is in fF and leakage in pW, the mean over the states with the driver on (TE_B low) and off (TE_B high); the kit's Liberty gives no state with the driver off." ""
    lappend lines "| cell | kit cell | corner | load (pF) | area (um2) | worst delay (ns) | ratio | worst arc | worst slew (ns) | A (fF) | TE_B (fF) | leakage on (pW) | leakage off (pW) |"
    lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        lassign $row name kit corner area delay ratio arc transition a te_b on off point
        lappend lines "| $name | $kit | $corner | $point | $area | $delay | $ratio | $arc | $transition | $a | $te_b | $on | $off |"
    }
    return [join $lines \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh char/compare.tcl OUTPUT COMMIT CELL..."
        exit 2
    }
    if {[catch {
        lassign $argv output commit
        set rows {}
        foreach corner {typ_1p20V_25C slow_1p08V_125C} {
            set ours_path [file join $compare_root lib ns_$corner.lib]
            set kit_path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_$corner.lib]
            set ours [liberty_reader::parse $ours_path]
            set kit [liberty_reader::parse $kit_path]
            foreach name [lrange $argv 2 end] {
                set kit_name [dict get [topology::row $compare::table $name] kit_cell]
                lappend rows [compare::row $ours $ours_path $kit $kit_path $name $kit_name $corner]
            }
        }
        set channel [open $output w]
        puts -nonewline $channel [compare::report $rows $commit]
        close $channel
    } message]} {
        puts stderr "compare: $message"
        exit 1
    }
}
