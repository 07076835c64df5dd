namespace eval liberty {}

proc liberty::number {value} {
    if {![pool::number $value]} {
        error "liberty: '$value' is not a finite number"
    }
    set text [format %.6g $value]
    if {$text eq "-0"} {
        set text 0
    }
    return $text
}

proc liberty::index {values} {
    return "\"[join $values {, }]\""
}

# a 7 by 7 table, rows by input transition and columns by load
proc liberty::table {group template rows indent {loads ""}} {
    if {$loads eq ""} {
        set loads $::setup::loads
    }
    set pad [string repeat " " $indent]
    set lines [list "$pad$group ($template) \{"]
    lappend lines "$pad  index_1 ([index $::setup::slews]);"
    lappend lines "$pad  index_2 ([index $loads]);"
    lappend lines "$pad  values ( \\"
    set count [llength $rows]
    for {set number 0} {$number < $count} {incr number} {
        set text "\"[join [lmap value [lindex $rows $number] {number $value}] {, }]\""
        lappend lines "$pad    $text[expr {$number < $count - 1 ? ", \\" : " \\"}]"
    }
    lappend lines "$pad  );" "$pad\}"
    return [join $lines \n]
}

# the tables of one Liberty arc: for each output edge, at each point, the delay and the energies
# of the chosen state with the slowest delay, and the slowest slew of the chosen states
proc liberty::arc_tables {description corner arc grids} {
    set edges [dict create]
    set disables [dict create]
    foreach {index state} [arcs::chosen $arc] {
        set name [arcs::state_name $state]
        foreach slew_index {0 1 2 3 4 5 6} {
            if {![dict exists $arc groups $name $slew_index]} {
                error "no load groups for [cell::label $state] at slew [lindex $::setup::slews $slew_index]"
            }
            foreach group [dict get $arc groups $name $slew_index] {
                set key [list [arcs::name $arc] $name $slew_index $group]
                if {![dict exists $grids $key]} {
                    error "no runs for [cell::label $state] at slew [lindex $::setup::slews $slew_index], loads $group"
                }
                lassign [dict get $grids $key] timing values
                foreach instance [arcs::group_instances $description $arc $state $index $group] {
                    set edge [measure::edge $description $corner $instance $timing $values]
                    if {![dict exists $edge delay]} {
                        error "no delay for [cell::label $state] at slew [lindex $::setup::slews $slew_index]"
                    }
                    set direction [dict get $edge direction]
                    if {[dict exists $edge disable]} {
                        # a disable does not depend on the load: one value for every column
                        foreach load_index {0 1 2 3 4 5 6} {
                            dict set disables [list disable_$direction $slew_index $load_index] $name $edge
                        }
                        continue
                    }
                    set key [list $direction $slew_index [lsearch -real [dict get $description loads] [dict get $instance load]]]
                    dict set edges $key $name $edge
                }
            }
        }
    }
    set tables [dict create]
    foreach from [list $edges $disables] {
        dict for {key by_state} $from {
            if {[catch {combine $by_state} entry]} {
                lassign $key direction slew_index load_index
                error "$direction at slew [lindex $::setup::slews $slew_index] load [lindex [dict get $description loads] $load_index]: $entry"
            }
            dict set tables $key $entry
        }
    }
    return $tables
}

# one table entry from the edges of several side states: the slowest delay's edge, with the
# slowest slew of them all
proc liberty::combine {by_state} {
    set worst ""
    set slew ""
    dict for {state edge} $by_state {
        foreach field {delay slew} {
            if {![dict exists $edge $field]} {
                error "no $field in state $state"
            }
            if {![pool::number [dict get $edge $field]]} {
                error "$field '[dict get $edge $field]' in state $state is not a number"
            }
        }
        if {$worst eq "" || [dict get $edge delay] > [dict get $by_state $worst delay]} {
            set worst $state
        }
        if {$slew eq "" || [dict get $edge slew] > $slew} {
            set slew [dict get $edge slew]
        }
    }
    if {$worst eq ""} {
        error "no side state"
    }
    dict merge [dict get $by_state $worst] [dict create state $worst slew $slew]
}

# a table over input transition only, as the kit gives an input pin's energy
proc liberty::passive_table {group template values indent} {
    set pad [string repeat " " $indent]
    if {[llength $values] != [llength $::setup::slews]} {
        error "$group has [llength $values] values for [llength $::setup::slews] input transitions"
    }
    set text "\"[join [lmap value $values {number $value}] {, }]\""
    join [list "$pad$group ($template) \{" "$pad  index_1 ([index $::setup::slews]);" "$pad  values ( \\" \
        "$pad    $text \\" "$pad  );" "$pad\}"] \n
}

# internal_power groups of an input pin, one for each side state in which its edges leave every
# output still, in pJ
proc liberty::input_power {pin still indent} {
    set pad [string repeat " " $indent]
    set lines {}
    dict for {key directions} $still {
        lassign $key name state
        if {$name ne $pin} {
            continue
        }
        lappend lines "${pad}internal_power () \{" "$pad  when : \"[cell::when $state]\";"
        foreach direction {rise fall} {
            if {![dict exists $directions $direction]} {
                error "no $direction energy of $pin ([cell::label $state])"
            }
            set values [lmap energy [dict get $directions $direction] {expr {[dict get $energy internal] * 0.001}}]
            lappend lines [passive_table ${direction}_power passive_POWER_7x1ds1 $values [expr {$indent + 2}]]
        }
        lappend lines "$pad\}"
    }
    return $lines
}

proc liberty::rows {tables direction field scale {loads ""}} {
    if {$loads eq ""} {
        set loads $::setup::loads
    }
    set rows {}
    foreach slew_index {0 1 2 3 4 5 6} {
        set row {}
        foreach load_index {0 1 2 3 4 5 6} {
            set key [list $direction $slew_index $load_index]
            if {![dict exists $tables $key]} {
                error "no $direction $field at slew [lindex $::setup::slews $slew_index]\
                    load [lindex $loads $load_index]"
            }
            lappend row [expr {[dict get $tables $key $field] * $scale}]
        }
        lappend rows $row
    }
    return $rows
}

proc liberty::directions {tables} {
    lsort -unique [lmap key [dict keys $tables] {lindex $key 0}]
}

# the load at which an output's slowest slew reaches the limit, by straight lines between loads
proc liberty::max_capacitance {slews_by_load limit {loads ""}} {
    if {$loads eq ""} {
        set loads $::setup::loads
    }
    set previous_load ""
    set previous_slew ""
    foreach load $loads slew $slews_by_load {
        if {![pool::number $slew]} {
            error "max_capacitance: slew '$slew' at $load pF is not a number"
        }
        if {$slew >= $limit} {
            if {$previous_load eq ""} {
                return $load
            }
            return [expr {$previous_load + ($load - $previous_load) * ($limit - $previous_slew) / ($slew - $previous_slew)}]
        }
        set previous_load $load
        set previous_slew $slew
    }
    return [lindex $loads end]
}

proc liberty::fragment {description corner arcs tables capacitances leakage max_capacitance still} {
    set name [dict get $description name]
    set loads [dict get $description loads]
    set lines [list "  cell ($name) \{"]
    lappend lines "    area : [number [dict get $description area]];"
    set total 0.0
    foreach item $leakage {
        set total [expr {$total + [lindex $item 1]}]
    }
    lappend lines "    cell_leakage_power : [number [expr {$total / [llength $leakage]}]];"
    foreach item $leakage {
        lassign $item state value
        lappend lines "    leakage_power () \{" "      value : [number $value];" \
            "      when : \"[cell::when $state]\";" "    \}"
    }

    foreach output [dict get $description outputs] {
        lappend lines "    pin ($output) \{" "      direction : \"output\";"
        lappend lines "      function : \"[dict get $description function $output]\";"
        if {[dict exists $description three_state $output]} {
            lappend lines "      three_state : \"[dict get $description three_state $output]\";"
            lassign [dict get $capacitances $output] both rise fall
            lappend lines "      capacitance : [number $both];" "      rise_capacitance : [number $rise];" \
                "      fall_capacitance : [number $fall];"
        }
        lappend lines "      max_capacitance : [number [dict get $max_capacitance $output]];"
        lappend lines "      max_transition : [number $::setup::max_transition];"
        foreach arc $arcs {
            if {[dict get $arc output] ne $output} {
                continue
            }
            set arc_tables [dict get $tables [arcs::name $arc]]
            set groups [list combinational [dict get $arc sense] {rise fall}]
            if {[dict get $arc type] eq "three_state"} {
                # the enable sense is the pin's, as the kit gives its enable and disable arcs
                set off [expr {[dict get $arc sense] eq "negative_unate" ? "positive_unate" : "negative_unate"}]
                set groups [list three_state_enable [dict get $arc sense] {rise fall} \
                    three_state_disable $off {disable_rise disable_fall}]
            }
            foreach {type sense kinds} $groups {
                lappend lines "      timing () \{" "        related_pin : \"[dict get $arc pin]\";"
                if {[llength [dict get $arc when]] > 0} {
                    lappend lines "        sdf_cond : \"[cell::sdf_cond [dict get $arc when]]\";"
                }
                lappend lines "        timing_sense : $sense;" "        timing_type : $type;"
                if {[llength [dict get $arc when]] > 0} {
                    lappend lines "        when : \"[cell::when [dict get $arc when]]\";"
                }
                foreach kind $kinds {
                    if {$kind ni [directions $arc_tables]} {
                        continue
                    }
                    set direction [lindex [split $kind _] end]
                    lappend lines [table cell_$direction TIMING_DELAY_7x7ds1 [rows $arc_tables $kind delay 1 $loads] 8 $loads]
                    lappend lines [table ${direction}_transition TIMING_DELAY_7x7ds1 [rows $arc_tables $kind slew 1 $loads] 8 $loads]
                }
                lappend lines "      \}"
            }
        }
        foreach arc $arcs {
            if {[dict get $arc output] ne $output} {
                continue
            }
            set arc_tables [dict get $tables [arcs::name $arc]]
            lappend lines "      internal_power () \{" "        related_pin : \"[dict get $arc pin]\";"
            if {[llength [dict get $arc when]] > 0} {
                lappend lines "        when : \"[cell::when [dict get $arc when]]\";"
            }
            foreach direction [directions $arc_tables] {
                if {[string match disable_* $direction]} {
                    continue
                }
                lappend lines [table ${direction}_power POWER_7x7ds1 [rows $arc_tables $direction internal 0.001 $loads] 8 $loads]
            }
            lappend lines "      \}"
        }
        lappend lines "    \}"
    }

    foreach pin [dict get $description inputs] {
        lassign [dict get $capacitances $pin] both rise fall
        lappend lines "    pin ($pin) \{" "      direction : \"input\";" "      capacitance : [number $both];" \
            "      rise_capacitance : [number $rise];" "      fall_capacitance : [number $fall];" \
            "      max_transition : [number $::setup::max_transition];"
        lappend lines {*}[input_power $pin $still 6] "    \}"
    }
    lappend lines "  \}"
    return [join $lines \n]\n
}

# the library header, as the kit's, for one corner
proc liberty::header {library corner} {
    set vdd [number [dict get $corner vdd]]
    set temperature [number [dict get $corner temp]]
    set window [number $::setup::window]
    return "library ($library) \{
  comment : \"internal_power: energy from VDD and VSS over $window ns from the input edge, less the mean leakage of the start and end states over that window, and less the load's CV^2 in the share of its charge that VDD delivered. three_state_disable: output held at half vdd, delay until the driver's current has fallen to a tenth, transition from 80% to 20% of that current. internal_power of an input pin, by its when: the same energy and leakage for an edge that leaves every output still, each output on the lightest load of its cell's index. The tables of a drive-N cell, whose name ends in N, state their own load index, N times the templates' ([number [expr {2 * [lindex $::setup::loads 0]}]] to [number [expr {2 * [lindex $::setup::loads end]}]] pF at drive 2)\";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : \"1uA\";
  leakage_power_unit : \"1pW\";
  pulling_resistance_unit : \"1kohm\";
  time_unit : \"1ns\";
  voltage_unit : \"1V\";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : [number $::setup::max_transition];
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : $temperature;
  nom_voltage : $vdd;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions ($library) \{
    process : 1;
    temperature : $temperature;
    voltage : $vdd;
  \}
  default_operating_conditions : $library;
  lu_table_template (TIMING_DELAY_7x7ds1) \{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ([index $::setup::slews]);
    index_2 ([index $::setup::loads]);
  \}
  power_lut_template (passive_POWER_7x1ds1) \{
    variable_1 : input_transition_time;
    index_1 ([index $::setup::slews]);
  \}
  power_lut_template (POWER_7x7ds1) \{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ([index $::setup::slews]);
    index_2 ([index $::setup::loads]);
  \}
"
}
