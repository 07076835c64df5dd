set verilog_root [file normalize [file join [file dirname [info script]] ..]]
source $verilog_root/gen/topology.tcl
source $verilog_root/char/cell.tcl
source $verilog_root/char/pool.tcl
source $verilog_root/char/liberty_reader.tcl

# every specify delay is read at this table point, which is on the kit's 7 by 7 grid
namespace eval verilog {
    variable slew 0.0966
    variable load 0.0234
    variable table [file join $verilog_root cells topology.tsv]
}

# the position of a point in a table's index, compared as numbers
proc verilog::point_index {values point context} {
    set index 0
    foreach value $values {
        if {![pool::number $value]} {
            error "$context: index value '$value' is not a number"
        }
        if {$value == $point} {
            return $index
        }
        incr index
    }
    error "$context: index holds no $point"
}

proc verilog::numbers {arguments} {
    set values {}
    foreach argument $arguments {
        foreach value [split $argument ,] {
            lappend values [string trim $value]
        }
    }
    return $values
}

# one entry of a delay table at the stated input transition and load
proc verilog::entry {path library timing kind context} {
    variable slew
    variable load
    set tables [liberty_reader::children $timing $kind]
    set where "$path:[dict get $timing line]: $context"
    if {[llength $tables] != 1} {
        error "$where: [llength $tables] $kind tables, not one"
    }
    set table [lindex $tables 0]
    set where "$path:[dict get $table line]: $context $kind"

    set templates [liberty_reader::children $library lu_table_template [dict get $table name]]
    if {[llength $templates] != 1} {
        error "$where: no lu_table_template [dict get $table name]"
    }
    set template [lindex $templates 0]
    set axes [list [liberty_reader::attribute $template variable_1] [liberty_reader::attribute $template variable_2]]
    if {[lsort $axes] ne {input_net_transition total_output_net_capacitance}} {
        error "$where: template [dict get $table name] has variables '$axes'"
    }
    set indices {}
    foreach number {1 2} {
        if {[dict exists $table complex index_$number]} {
            lappend indices [numbers [dict get $table complex index_$number]]
        } elseif {[dict exists $template complex index_$number]} {
            lappend indices [numbers [dict get $template complex index_$number]]
        } else {
            error "$where: no index_$number"
        }
    }
    if {![dict exists $table complex values]} {
        error "$where: no values"
    }
    set rows [dict get $table complex values]
    lassign $indices first second
    if {[llength $rows] != [llength $first]} {
        error "$where: [llength $rows] rows of values for [llength $first] index_1 values"
    }
    set row_number 0
    foreach row $rows {
        incr row_number
        set values [numbers [list $row]]
        if {[llength $values] != [llength $second]} {
            error "$where: row $row_number has [llength $values] values for [llength $second] index_2 values"
        }
        foreach value $values {
            if {![pool::number $value]} {
                error "$where: row $row_number: '$value' is not a number"
            }
        }
    }

    # a drive-N cell's table states its own load index, N times the template's, and is read at the
    # template's position of the load point
    set load_axis [expr {[lindex $axes 0] eq "input_net_transition" ? 2 : 1}]
    set load_point $load
    if {[dict exists $table complex index_$load_axis] && [dict exists $template complex index_$load_axis]} {
        set position [point_index [numbers [dict get $template complex index_$load_axis]] $load \
            "$where template index_$load_axis"]
        set load_point [lindex $indices [expr {$load_axis - 1}] $position]
    }

    # variable_1 may be the load, as Liberty allows
    set points [expr {[lindex $axes 0] eq "input_net_transition" ? [list $slew $load_point] : [list $load_point $slew]}]
    set row_index [point_index $first [lindex $points 0] "$where index_1"]
    set column_index [point_index $second [lindex $points 1] "$where index_2"]
    set value [lindex [numbers [list [lindex $rows $row_index]]] $column_index]
    if {$value < 0} {
        error "$where: negative delay $value"
    }
    return [expr {double($value)}]
}

proc verilog::cell_group {path library name} {
    set cells [liberty_reader::children $library cell $name]
    if {[llength $cells] == 0} {
        error "$name: no cell in $path"
    }
    if {[llength $cells] > 1} {
        error "$name: [llength $cells] cells in $path"
    }
    lindex $cells 0
}

# a Liberty expression and a topology one must agree in every input state
proc verilog::agree {name liberty topology inputs context} {
    foreach state [cell::states $inputs] {
        if {[cell::value $liberty $state $name] != [cell::value $topology $state $name]} {
            error "$context '$liberty' differs from '$topology' in cells/topology.tsv at [cell::label $state]"
        }
    }
}

# a Liberty expression in Verilog operators; cell::value has already refused anything else
proc verilog::expression {text} {
    regsub -all {\m0\M} $text "1'b0" text
    regsub -all {\m1\M} $text "1'b1" text
    string map {! ~} $text
}

# arcs of one output pin in Liberty order: timing type, related pin, when, sdf_cond, group and line
proc verilog::arcs {path pin name inputs} {
    set arcs {}
    foreach timing [liberty_reader::children $pin timing] {
        set related [liberty_reader::attribute $timing related_pin]
        set type [liberty_reader::attribute $timing timing_type combinational]
        set when [liberty_reader::attribute $timing when]
        set condition [liberty_reader::attribute $timing sdf_cond]
        set where "$path:[dict get $timing line]: $name"
        if {$related ni $inputs} {
            error "$where: related_pin '$related' is not an input"
        }
        if {$type ni {combinational three_state_enable three_state_disable}} {
            error "$where: timing_type $type has no Verilog form here"
        }
        if {$when ne "" && $condition eq ""} {
            error "$where: arc from $related when $when has no sdf_cond"
        }
        if {$condition ne "" && ![regexp {^[A-Za-z0-9_ =!&|'()~]+$} $condition]} {
            error "$where: sdf_cond '$condition' is not a Verilog condition"
        }
        lappend arcs [list $type $related $when $condition $timing]
    }
    return $arcs
}

proc verilog::count {found label} {
    if {[llength $found] == 0} {
        return "no $label"
    }
    return "$label appears [llength $found] times"
}

proc verilog::arc_label {arc output} {
    lassign $arc type related when
    set label "$type arc $related to $output"
    if {$when ne ""} {
        append label " when $when"
    }
    return $label
}

# min:typ:max of one table, min and typ from the typical library, max from the slow one
proc verilog::triple {typical slow output arc kind} {
    lassign $typical typical_path typical_library typical_arcs
    lassign $slow slow_path slow_library slow_arcs
    set label [arc_label $arc $output]
    set typical_value [entry $typical_path $typical_library [lindex $arc 4] $kind $label]
    set match {}
    foreach other $slow_arcs {
        if {[lrange $other 0 2] eq [lrange $arc 0 2]} {
            lappend match $other
        }
    }
    if {[llength $match] != 1} {
        error "$slow_path: [count $match $label]"
    }
    set slow_value [entry $slow_path $slow_library [lindex $match 0 4] $kind $label]
    return "$typical_value:$typical_value:$slow_value"
}

# the other three-state arc of the same pin and condition
proc verilog::partner {view arc type output} {
    lassign $arc unused related when
    set found {}
    foreach other [lindex $view 2] {
        if {[lindex $other 0] eq $type && [lrange $other 1 2] eq [list $related $when]} {
            lappend found $other
        }
    }
    if {[llength $found] != 1} {
        error "[lindex $view 0]: [arc_label $arc $output]: [count $found "$type arc"]"
    }
    lindex $found 0
}

# one specify path per combinational arc, and one per three-state pin and condition in six values
proc verilog::paths {typical slow output} {
    set lines {}
    foreach arc [lindex $typical 2] {
        lassign $arc type related when condition
        set head ""
        if {$condition ne ""} {
            set head "if ($condition) "
        }
        append head "($related => $output) = "
        switch -- $type {
            combinational {
                set rise [triple $typical $slow $output $arc cell_rise]
                set fall [triple $typical $slow $output $arc cell_fall]
                lappend lines "$head\($rise, $fall\);"
            }
            three_state_enable {
                set disable [partner $typical $arc three_state_disable $output]
                set to_one [triple $typical $slow $output $arc cell_rise]
                set to_zero [triple $typical $slow $output $arc cell_fall]
                set zero_off [triple $typical $slow $output $disable cell_rise]
                set one_off [triple $typical $slow $output $disable cell_fall]

                # t01 t10 t0z tz1 t1z tz0; an enable edge never moves the output between 0 and 1,
                # so t01 and t10 repeat the enable delays
                lappend lines "$head\($to_one, $to_zero, $zero_off, $to_one, $one_off, $to_zero\);"
            }
            three_state_disable {
                partner $typical $arc three_state_enable $output
            }
        }
    }
    return $lines
}

proc verilog::module {name row libraries} {
    variable table
    set ports [lmap pin [dict get $row pins] {if {$pin in {VDD VSS}} continue; set pin}]
    lassign $libraries typical_path typical_library slow_path slow_library

    if {[dict get $row function] eq "-"} {
        if {[llength $ports] > 0} {
            error "$name: $table gives pins [join $ports] but no function"
        }
        foreach {path library} [list $typical_path $typical_library $slow_path $slow_library] {
            if {[llength [liberty_reader::children $library cell $name]] > 0} {
                error "$name: no function in $table, but a cell in $path"
            }
        }
        return "module $name ();\nendmodule\n"
    }

    set functions [cell::assignments $table $name function [dict get $row function]]
    set three_states [dict create]
    if {[dict get $row three_state] ne "-"} {
        set three_states [cell::assignments $table $name three_state [dict get $row three_state]]
    }
    set outputs [dict keys $functions]
    set inputs [lmap port $ports {if {$port in $outputs} continue; set port}]
    foreach output $outputs {
        if {$output ni $ports} {
            error "$name: output $output is not among the pins in $table"
        }
    }

    # both libraries must carry the cell with the function and three_state of the topology
    set views {}
    foreach {path library} [list $typical_path $typical_library $slow_path $slow_library] {
        set cell [cell_group $path $library $name]
        set pins [dict create]
        foreach output $outputs {
            set found [liberty_reader::children $cell pin $output]
            if {[llength $found] != 1} {
                error "$name: $path has [llength $found] pins $output, not one"
            }
            set pin [lindex $found 0]
            set context "$path:[dict get $pin line]: $name pin $output"
            set function [liberty_reader::attribute $pin function]
            if {$function eq ""} {
                error "$context: no function"
            }
            agree $name $function [dict get $functions $output] $inputs "$context: function"
            set three_state [liberty_reader::attribute $pin three_state]
            if {[dict exists $three_states $output] != ($three_state ne "")} {
                error "$context: three_state '$three_state' does not match $table"
            }
            if {$three_state ne ""} {
                agree $name $three_state [dict get $three_states $output] $inputs "$context: three_state"
            }
            dict set pins $output [list $path $library [arcs $path $pin $name $inputs]]
        }
        lappend views $pins
    }
    lassign $views typical slow

    set lines [list "module $name ([join $ports {, }]);"]
    lappend lines "    output [join $outputs {, }];"
    if {[llength $inputs] > 0} {
        lappend lines "    input [join $inputs {, }];"
    }
    lappend lines ""
    foreach output $outputs {
        set function [dict get $functions $output]
        if {![dict exists $three_states $output]} {
            lappend lines "    assign $output = [expression $function];"
            continue
        }

        # a three-state output is driven while its three_state expression is false
        set off [dict get $three_states $output]
        if {$off ni $inputs} {
            lappend lines "    wire ${output}_off = [expression $off];"
            set off ${output}_off
        }
        if {[regexp {^\s*!\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $function -> data] && $data in $inputs} {
            lappend lines "    notif0 ($output, $data, $off);"
        } elseif {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*$} $function -> data] && $data in $inputs} {
            lappend lines "    bufif0 ($output, $data, $off);"
        } else {
            lappend lines "    wire ${output}_data = [expression $function];"
            lappend lines "    bufif0 ($output, ${output}_data, $off);"
        }
    }

    lappend lines "" "    specify"
    foreach output $outputs {
        set typical_arcs [lindex [dict get $typical $output] 2]
        set slow_arcs [lindex [dict get $slow $output] 2]
        foreach arc $slow_arcs {
            set match [lsearch -all -exact [lmap other $typical_arcs {lrange $other 0 2}] [lrange $arc 0 2]]
            if {[llength $match] != 1} {
                error "$typical_path: [count $match [arc_label $arc $output]]"
            }
        }
        foreach path [paths [dict get $typical $output] [dict get $slow $output] $output] {
            lappend lines "        $path"
        }
    }
    lappend lines "    endspecify" "endmodule"
    return [join $lines \n]\n
}

proc verilog::write {output typical_path slow_path cells} {
    variable table
    variable slew
    variable load
    set typical_library [liberty_reader::parse $typical_path]
    set slow_library [liberty_reader::parse $slow_path]

    # every library cell needs a module
    foreach {path library} [list $typical_path $typical_library $slow_path $slow_library] {
        foreach cell [liberty_reader::children $library cell] {
            if {[dict get $cell name] ni $cells} {
                error "[dict get $cell name]: cell in $path has no module among the cells given"
            }
        }
    }

    set rows [topology::rows $table]
    set text "// written by char/verilog.tcl from $typical_path (min and typ) and $slow_path (max)\n"
    append text "// specify delays in ns at input transition $slew ns and load $load pF, N times that for a drive-N cell\n"
    append text "`timescale 1ns/1ps\n"
    foreach name $cells {
        if {![dict exists $rows $name]} {
            error "$table: no row for $name"
        }
        set body [module $name [dict get $rows $name] \
            [list $typical_path $typical_library $slow_path $slow_library]]
        append text "\n`celldefine\n$body`endcelldefine\n"
    }

    file mkdir [file dirname $output]
    set channel [open $output.tmp w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $output.tmp $output
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 4} {
        puts stderr "usage: tclsh char/verilog.tcl OUTPUT TYPICAL.lib SLOW.lib CELL..."
        exit 1
    }
    set output [lindex $argv 0]
    if {[catch {verilog::write $output [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]} message]} {
        file delete -force $output $output.tmp
        puts stderr "verilog: $message"
        exit 1
    }
}
