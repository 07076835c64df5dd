set driven_root [file normalize [file join [file dirname [info script]] ..]]
source $driven_root/gen/topology.tcl
foreach part {setup cell pool decks measure arcs liberty_reader} {
    source [file join $driven_root char $part.tcl]
}

namespace eval driven {
    variable driver sg13g2_buf_1
    variable slew [lindex $::setup::slews 1]
    variable rounds 4
    variable longest 100.0
}

# max_capacitance and the timing groups (related pin, when) of each output of one cell
proc driven::liberty_cell {file cell outputs} {
    set library [liberty_reader::parse $file]
    set cells [liberty_reader::children $library cell $cell]
    if {[llength $cells] != 1} {
        error "$file: [llength $cells] cell groups for $cell"
    }
    set found [dict create]
    foreach output $outputs {
        set pins [liberty_reader::children [lindex $cells 0] pin $output]
        if {[llength $pins] != 1} {
            error "$file: $cell has [llength $pins] pin groups for $output"
        }
        set pin [lindex $pins 0]
        set limit [liberty_reader::attribute $pin max_capacitance]
        if {![pool::number $limit] || $limit <= 0} {
            error "$file: $cell/$output has no max_capacitance"
        }
        set timings {}
        foreach timing [liberty_reader::children $pin timing] {
            set related [liberty_reader::attribute $timing related_pin]
            if {$related eq ""} {
                error "$file: $cell/$output has a timing group without related_pin"
            }
            lappend timings [list $related [liberty_reader::attribute $timing when]]
        }
        dict set found $output [dict create max_capacitance $limit timings $timings]
    }
    return $found
}

# three loads up to max_capacitance: the lightest index point, the heaviest one under
# max_capacitance (their midpoint where there is none) and max_capacitance itself, which on
# ns_mux2i_gdi_1 gives 0.001, 0.0234 and 0.0297 pF
proc driven::loads {limit} {
    set lightest [lindex $::setup::loads 0]
    if {![pool::number $limit] || $limit <= $lightest} {
        error "max_capacitance '$limit' leaves no load above $lightest pF"
    }
    set below [lmap load $::setup::loads {if {$load >= $limit} continue; set load}]
    set heaviest [lindex $below end]
    if {$heaviest == $lightest} {
        set heaviest [expr {($lightest + $limit) / 2.0}]
    }
    return [list $lightest $heaviest $limit]
}

# every edge of every arc in each side state that it is planned in, at each load
proc driven::points {description loads} {
    set points {}
    set group 0
    foreach arc [arcs::plan $description] {
        if {[dict get $arc type] ne "combinational"} {
            error "[dict get $description name]: [arcs::name $arc] is a [dict get $arc type] arc, which the driven bench does not cover"
        }
        set pin [dict get $arc pin]
        set output [dict get $arc output]
        set expression [dict get $description function $output]
        foreach state [dict get $arc states] {
            foreach start {0 1} {
                set before [cell::value $expression [concat $state [list [list $pin $start]]]]
                set after [cell::value $expression [concat $state [list [list $pin [expr {!$start}]]]]]
                foreach load $loads {
                    lappend points [dict create id [llength $points] group $group pin $pin output $output \
                        state $state when [dict get $arc when] start $start \
                        input [expr {$start ? "fall" : "rise"}] direction [measure::direction $before $after] \
                        target $after load $load]
                }
            }
            incr group
        }
    }
    return $points
}

# the one timing group that OpenSTA takes under each point's held pins must be the planned arc
proc driven::check_arcs {points liberty} {
    foreach point $points {
        set output [dict get $point output]
        set pin [dict get $point pin]
        set held [cell::label [dict get $point state]]
        set taken {}
        foreach timing [dict get $liberty $output timings] {
            lassign $timing related when
            if {$related ne $pin} {
                continue
            }
            if {$when eq "" || [cell::value $when [dict get $point state]]} {
                lappend taken $when
            }
        }
        if {[llength $taken] != 1} {
            error "$pin to $output with $held: the Liberty has [llength $taken] arcs that hold, not one"
        }
        set planned [cell::when [dict get $point when]]
        set found [lindex $taken 0]
        if {($planned eq "") != ($found eq "")} {
            error "$pin to $output with $held: the Liberty arc has when '$found', the plan '$planned'"
        }
    }
    return [llength $points]
}

proc driven::connect {ports nodes name} {
    set connected {}
    foreach port $ports {
        if {![dict exists $nodes $port]} {
            error "$name: port $port has no node"
        }
        lappend connected [dict get $nodes $port]
    }
    return $connected
}

# one instance: a buffer on every input, a ramp or a level on each buffer, loads on every output
proc driven::instance {description point vdd timing driver_ports cell_ports} {
    variable driver
    set id [dict get $point id]
    set lines {}
    set cell_nodes [dict create VDD vdd VSS vss]
    foreach input [dict get $description inputs] {
        set node [string tolower $input]_$id
        set source [string tolower $input]_in_$id
        dict set cell_nodes $input $node
        if {$input eq [dict get $point pin]} {
            set low [expr {[dict get $point start] ? $vdd : 0}]
            set high [expr {[dict get $point start] ? 0 : $vdd}]
            lappend lines "v$source $source 0 [decks::pwl $low $high $timing]"
        } else {
            set level [dict get [concat {*}[dict get $point state]] $input]
            lappend lines "v$source $source 0 [expr {$level ? $vdd : 0}]"
        }
        set nodes [dict create A $source X $node VDD vdd VSS vss]
        lappend lines "xbuffer_$node [connect $driver_ports $nodes $driver] $driver"
    }
    foreach output [dict get $description outputs] {
        set node [string tolower $output]_$id
        dict set cell_nodes $output $node
        lappend lines "cload_$node $node 0 [dict get $point load]p"
    }
    lappend lines "xdut_$id [connect $cell_ports $cell_nodes [dict get $description name]] [dict get $description name]"
    return $lines
}

# delay from the ramp's half swing, slews at the cell pin and the output, and the output at the end
proc driven::measures {point vdd timing} {
    set id [dict get $point id]
    set pin [string tolower [dict get $point pin]]
    set source ${pin}_in_$id
    set node ${pin}_$id
    set output [string tolower [dict get $point output]]_$id
    set at [decks::number [dict get $timing start]]n
    set input [dict get $point input]
    set direction [dict get $point direction]
    set half [decks::number [expr {$vdd / 2.0}]]
    set lines {}
    lappend lines ".meas tran d_$id trig v($source) val=$half $input=1 td=$at targ v($output) val=$half $direction=1 td=$at"
    foreach {name node edge} [list p $node $input s $output $direction] {
        lassign [expr {$edge eq "rise" ? {0.2 0.8} : {0.8 0.2}}] first last
        lappend lines ".meas tran ${name}_$id trig v($node) val=[decks::number [expr {$first * $vdd}]] $edge=1 td=$at\
            targ v($node) val=[decks::number [expr {$last * $vdd}]] $edge=1 td=$at"
    }
    set end [decks::number [expr {[dict get $timing stop] - 2 * [dict get $timing step]}]]n
    lappend lines ".meas tran l_$id find v($output) at=$end"
    return [list $lines [list d_$id p_$id s_$id l_$id]]
}

proc driven::deck {description points vdd timing header netlist driver_ports cell_ports} {
    set first [lindex $points 0]
    set lines [list "[dict get $description name] [dict get $first pin] to [dict get $first output] with\
        [cell::label [dict get $first state]], written by benches/driven.tcl"]
    lappend lines ".include '$header'" ".include '$netlist'" "" "vvdd vdd 0 $vdd" "vvss vss 0 0"
    set measures {}
    set names {}
    foreach point $points {
        lappend lines "" {*}[instance $description $point $vdd $timing $driver_ports $cell_ports]
        lassign [measures $point $vdd $timing] more more_names
        lappend measures {*}$more
        lappend names {*}$more_names
    }
    lappend lines "" ".tran [decks::number [expr {5 * [dict get $timing step]}]]n\
        [decks::number [dict get $timing stop]]n 0 [decks::number [dict get $timing step]]n" ""
    lappend lines {*}$measures ".end"
    return [list "[join $lines \n]\n" $names]
}

# is the step at most a fifth of the fastest edge
proc driven::fine_enough {step fastest} {
    expr {5 * $step <= $fastest * 1.0001}
}

# ns from each point's run: delay, pin and output slews; a deck runs again longer where an output
# had not settled and finer where an edge beat five steps
proc driven::simulate {description points vdd header netlist work} {
    variable driver
    variable slew
    variable rounds
    variable longest
    set driver_ports [topology::ports $netlist $driver]
    set cell_ports [topology::ports $netlist [dict get $description name]]
    foreach port {A X VDD VSS} {
        if {$port ni $driver_ports} {
            error "$netlist: $driver has no port $port"
        }
    }
    set specs [dict create]
    foreach point $points {
        dict lappend specs [dict get $point group] $point
    }
    set settings [dict map {group members} $specs {
        list [expr {$::setup::window + 1.0}] [expr {min($slew, 0.02) / 5.0}]
    }]

    set results [dict create]
    for {set round 1} {[dict size $specs] > 0} {incr round} {
        set jobs [dict create]
        set timings [dict create]
        dict for {group members} $specs {
            lassign [dict get $settings $group] interval step
            set timing [decks::timing $slew $interval $step]
            dict set timings $group $timing
            set folder [file join $work group$group]
            file delete -force $folder
            file mkdir $folder
            lassign [deck $description $members $vdd $timing $header $netlist $driver_ports $cell_ports] text names
            set channel [open [file join $folder deck.sp] w]
            puts -nonewline $channel $text
            close $channel
            dict set jobs $group [list $folder $names]
        }

        set outcomes [pool::run $jobs]
        set next [dict create]
        dict for {group members} $specs {
            lassign [dict get $outcomes $group] status values
            lassign [dict get $settings $group] interval step
            set folder [lindex [dict get $jobs $group] 0]
            set timing [dict get $timings $group]
            if {$status ne "ok"} {
                if {[string match "no result *out of interval*" $values] && $round < $rounds && 2 * $interval <= $longest} {
                    dict set settings $group [list [expr {2 * $interval}] $step]
                    dict set next $group $members
                    continue
                }
                error "[label [lindex $members 0]]: $values ($folder/run.log)"
            }
            set unsettled 0
            set fastest $slew
            foreach point $members {
                set id [dict get $point id]
                if {![measure::settled [dict get $values l_$id] [dict get $point target] $vdd]} {
                    set unsettled 1
                }
                set fastest [expr {min($fastest, [dict get $values p_$id] * 1e9, [dict get $values s_$id] * 1e9)}]
            }
            if {$unsettled || ![fine_enough [dict get $timing step] $fastest]} {
                if {$round >= $rounds || 2 * $interval > $longest} {
                    error "[label [lindex $members 0]]: not settled within [decks::number $interval] ns\
                        or an edge of $fastest ns under five steps of [dict get $timing step] ns ($folder/run.log)"
                }
                if {$unsettled} {
                    set interval [expr {2 * $interval}]
                }
                if {![fine_enough [dict get $timing step] $fastest]} {
                    set step [expr {$fastest / 5.0 * 0.95}]
                }
                dict set settings $group [list $interval $step]
                dict set next $group $members
                continue
            }
            foreach point $members {
                set id [dict get $point id]
                dict set results $id [dict create delay [expr {[dict get $values d_$id] * 1e9}] \
                    pin_slew [expr {[dict get $values p_$id] * 1e9}] slew [expr {[dict get $values s_$id] * 1e9}]]
            }
        }
        set specs $next
    }
    return $results
}

proc driven::label {point} {
    format "%s %s to %s, %s, %s pF" [dict get $point pin] [dict get $point input] [dict get $point output] \
        [join [lmap pair [dict get $point state] {join $pair " "}] ", "] [dict get $point load]
}

# the same circuit for OpenSTA: a buffer from each PIN_in port to the cell pin
proc driven::verilog {description} {
    variable driver
    set name [dict get $description name]
    set ports [concat [lmap input [dict get $description inputs] {format %s_in $input}] [dict get $description outputs]]
    set lines [list "// written by benches/driven.tcl" "module driven ([join $ports {, }]);"]
    foreach input [dict get $description inputs] {
        lappend lines "  input ${input}_in;"
    }
    foreach output [dict get $description outputs] {
        lappend lines "  output $output;"
    }
    foreach input [dict get $description inputs] {
        lappend lines "  wire $input;"
    }
    foreach input [dict get $description inputs] {
        lappend lines "  $driver buffer_$input (.A(${input}_in), .X($input));"
    }
    set pins [lmap port [concat [dict get $description inputs] [dict get $description outputs]] {format ".%s(%s)" $port $port}]
    lappend lines "  $name dut ([join $pins {, }]);" "endmodule"
    return "[join $lines \n]\n"
}

# one report a point, each after a marker line; held pins by case analysis pick the when arc
proc driven::sta_script {description libraries points} {
    variable slew
    set lines [list "# written by benches/driven.tcl"]
    foreach library $libraries {
        lappend lines "read_liberty $library"
    }
    lappend lines "read_verilog driven.v" "link_design driven"
    foreach point $points {
        set id [dict get $point id]
        set port [dict get $point pin]_in
        set held [lmap pair [dict get $point state] {list [lindex $pair 0]_in [lindex $pair 1]}]
        lappend lines "puts \"driven point $id\""
        foreach pair $held {
            lappend lines "set_case_analysis [lindex $pair 1] \[get_ports [lindex $pair 0]\]"
        }
        lappend lines "set_input_transition $slew \[get_ports $port\]"
        foreach output [dict get $description outputs] {
            lappend lines "set_load [dict get $point load] \[get_ports $output\]"
        }
        lappend lines "report_checks -unconstrained -path_delay max -[dict get $point input]_from \[get_ports $port\]\
            -[dict get $point direction]_to \[get_ports [dict get $point output]\] -format full -digits 6"
        foreach pair $held {
            lappend lines "unset_case_analysis \[get_ports [lindex $pair 0]\]"
        }
    }
    lappend lines "puts \"driven end\""
    return "[join $lines \n]\n"
}

# the path delay of each point in ns, from OpenSTA's output; any warning or error fails
proc driven::read_sta {text points} {
    foreach line [split $text \n] {
        if {[regexp {^\s*(Error|Warning)\M} $line]} {
            error "OpenSTA: [string trim $line]"
        }
    }
    if {![regexp -line {^driven end$} $text]} {
        error "OpenSTA stopped before its last report"
    }
    set reports [dict create]
    set current ""
    foreach line [split $text \n] {
        if {[regexp {^driven (point (\d+)|end)$} $line -> marker id]} {
            set current $id
            if {$current ne ""} {
                dict set reports $current ""
            }
        } elseif {$current ne ""} {
            dict append reports $current $line\n
        }
    }
    set marks {rise {\^} fall v}
    set delays [dict create]
    foreach point $points {
        set id [dict get $point id]
        set port [dict get $point pin]_in
        set output [dict get $point output]
        if {![dict exists $reports $id]} {
            error "OpenSTA: no report for point $id ([label $point])"
        }
        set report [dict get $reports $id]
        if {[regexp {No paths found} $report]} {
            error "OpenSTA: no path for [label $point]"
        }
        if {![regexp -line "^Startpoint: $port " $report] || ![regexp -line "^Endpoint: $output " $report]} {
            error "OpenSTA: the report for [label $point] is not from $port to $output"
        }
        set input_mark [dict get $marks [dict get $point input]]
        set output_mark [dict get $marks [dict get $point direction]]
        if {![regexp -line "\\s$input_mark $port \\(in\\)$" $report]
                || ![regexp -line "\\s$output_mark $output \\(out\\)$" $report]} {
            error "OpenSTA: the path for [label $point] has other edges"
        }
        set arrivals [regexp -all -inline -line {^\s*(\S+)\s+data arrival time\s*$} $report]
        if {[llength $arrivals] != 2} {
            error "OpenSTA: [expr {[llength $arrivals] / 2}] arrival times for [label $point]"
        }
        set value [lindex $arrivals 1]
        if {![pool::number $value] || $value <= 0} {
            error "OpenSTA: arrival '$value' for [label $point] is not a positive number"
        }
        dict set delays $id $value
    }
    return $delays
}

proc driven::sta {description libraries points work} {
    if {[auto_execok sta] eq ""} {
        error "sta is missing"
    }
    foreach library $libraries {
        if {![file isfile $library]} {
            error "$library: missing"
        }
    }
    set folder [file join $work sta]
    file delete -force $folder
    file mkdir $folder
    foreach {name text} [list driven.v [verilog $description] sta.tcl [sta_script $description $libraries $points]] {
        set channel [open [file join $folder $name] w]
        puts -nonewline $channel $text
        close $channel
    }
    set here [pwd]
    cd $folder
    set status [catch {exec sta -no_init -no_splash -exit sta.tcl >& sta.log} problem]
    cd $here
    set log [file join $folder sta.log]
    if {$status} {
        error "OpenSTA failed: [lindex [split $problem \n] 0] ($log)"
    }
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {[catch {read_sta $text $points} delays]} {
        error "$delays ($log)"
    }
    return $delays
}

# signed error of each point in % of OpenSTA's delay
proc driven::errors {simulated sta} {
    set errors [dict create]
    dict for {id reference} $sta {
        if {![dict exists $simulated $id]} {
            error "point $id has no simulated delay"
        }
        set delay [dict get $simulated $id]
        foreach value [list $delay $reference] {
            if {![pool::number $value]} {
                error "point $id: delay '$value' is not a number"
            }
        }
        if {$reference <= 0} {
            error "point $id: OpenSTA delay $reference is not positive"
        }
        dict set errors $id [expr {100.0 * ($delay - $reference) / $reference}]
    }
    return $errors
}

# the largest error in size, with its point
proc driven::worst {errors} {
    set worst ""
    dict for {id value} $errors {
        if {![pool::number $value]} {
            error "point $id: error '$value' is not a number"
        }
        if {$worst eq "" || abs($value) > abs([dict get $errors $worst])} {
            set worst $id
        }
    }
    if {$worst eq ""} {
        error "no points"
    }
    return [list $worst [expr {abs([dict get $errors $worst])}]]
}

proc driven::run {cell} {
    global driven_root env
    foreach key {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER SPICE_USERINIT_DIR PDK_ROOT} {
        if {![info exists env($key)] || $env($key) eq ""} {
            error "$key is not set"
        }
    }
    set vdd $env(SIGNOFF_VDD)
    if {![pool::number $vdd] || $vdd <= 0} {
        error "SIGNOFF_VDD '$vdd' is not a supply"
    }
    set corner $env(SIGNOFF_CORNER)
    set kit [dict get [setup::limits [file join $driven_root signoff nest_slice.limits.toml]] kit]
    set libraries [list \
        [file join $env(PDK_ROOT) $kit libs.ref sg13g2_stdcell lib sg13g2_stdcell_$corner.lib] \
        [file join $driven_root build lib ns_$corner.lib]]
    set work [file normalize $env(SIGNOFF_DIR)]
    file mkdir $work

    set description [cell::describe [file join $driven_root cells topology.tsv] \
        [file join $driven_root build lef $cell.lef] $cell]
    set liberty [liberty_cell [lindex $libraries 1] $cell [dict get $description outputs]]

    # every output carries the same load, as in the characteriser
    set limit [tcl::mathfunc::min {*}[lmap output [dict get $description outputs] {
        dict get $liberty $output max_capacitance}]]
    set points [points $description [loads $limit]]
    check_arcs $points $liberty

    set simulated [simulate $description $points $vdd [file normalize $env(SIGNOFF_HEADER)] \
        [file normalize $env(SIGNOFF_NETLIST)] $work]
    set sta [sta $description $libraries $points $work]
    set errors [errors [dict map {id result} $simulated {dict get $result delay}] $sta]

    foreach point $points {
        set id [dict get $point id]
        puts [format "%s: ngspice %.4f ns, OpenSTA %.4f ns, %+.2f %%, pin slew %.4f ns" [label $point] \
            [dict get $simulated $id delay] [dict get $sta $id] [dict get $errors $id] [dict get $simulated $id pin_slew]]
    }
    lassign [worst $errors] id value
    puts [format "worst: %s" [label [lindex $points $id]]]
    puts [format "error_pct = %.3f" $value]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh benches/driven.tcl CELL"
        exit 1
    }
    if {[catch {driven::run [lindex $argv 0]} message]} {
        puts stderr "driven: $message"
        exit 1
    }
}
