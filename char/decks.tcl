namespace eval decks {}

proc decks::template {name} {
    set file [file join [file dirname [info script]] decks $name.sp]
    set channel [open $file r]
    set text [read $channel]
    close $channel
    return $text
}
set decks::transient [decks::template transient]
set decks::operating_point [decks::template operating_point]

proc decks::number {value} {
    format %.9g $value
}

# edge times for one deck: the ramp's corners sit at least a fifth of a step off the step grid,
# where PSP runs were seen to abort exactly on it, and the edge starts two steps or more after the
# operating point, where the start state's currents are read
proc decks::timing {slew interval step {lead 1.0}} {
    set ramp [expr {$slew / 0.6}]
    for {set tries 0} {$tries < 40} {incr tries} {
        set start [expr {(max(ceil($lead / $step), 2) + 0.5) * $step}]
        set fraction [expr {fmod(($start + $ramp) / $step, 1.0)}]
        if {$fraction > 0.2 && $fraction < 0.8} {
            set steps [expr {int(ceil($interval / $step))}]
            return [dict create start $start stop [expr {$start + $steps * $step}] \
                step $step ramp $ramp interval [expr {$steps * $step}]]
        }
        set step [expr {$step * 0.95}]
    }
    error "no step keeps the corners of a $slew ns ramp off the grid"
}

proc decks::node {port id} {
    return [string tolower $port]_$id
}

# the power that the input sources of one instance deliver, as an expression
proc decks::input_power {description id} {
    join [lmap input [dict get $description inputs] {
        format "v(%s)*i(v%s)" [node $input $id] [node $input $id]}] +
}

proc decks::pwl {low high timing} {
    set start [dict get $timing start]
    set points [list 0 $low [number $start]n $low [number [expr {$start + [dict get $timing ramp]}]]n $high]
    return "pwl($points)"
}

# one instance of the cell with its own supplies and sources
proc decks::instance {description corner instance timing} {
    set vdd [dict get $corner vdd]
    set id [dict get $instance id]
    set lines {}
    lappend lines "vvdd_$id [node VDD $id] 0 $vdd" "vvss_$id [node VSS $id] 0 0"
    foreach input [dict get $description inputs] {
        set node [node $input $id]
        if {[dict exists $instance pin] && [dict get $instance pin] eq $input} {
            set low [expr {[dict get $instance start] ? $vdd : 0}]
            set high [expr {[dict get $instance start] ? 0 : $vdd}]
            lappend lines "v${node} $node 0 [pwl $low $high $timing]"
        } else {
            set level [dict get [concat {*}[dict get $instance state]] $input]
            lappend lines "v${node} $node 0 [expr {$level ? $vdd : 0}]"
        }
    }
    foreach output [dict get $description outputs] {
        if {[dict exists $instance hold] && [dict get $instance output] eq $output} {
            set node [node $output $id]
            lappend lines "v${node} $node 0 [expr {[dict get $instance hold] * $vdd}]"
        }
        if {[dict exists $instance drive] && [dict get $instance drive] eq $output} {
            set node [node $output $id]
            set low [expr {[dict get $instance start] ? $vdd : 0}]
            set high [expr {[dict get $instance start] ? 0 : $vdd}]
            lappend lines "v${node} $node 0 [pwl $low $high $timing]"
        }
    }
    # an output that an enable edge turns on is pulled to the other rail and let go before the
    # edge, as another driver of its line would leave it, so that the off stack keeps the charge
    # such a pull leaves; held there through the operating point instead, the stack settled to
    # its DC level and ns_tinv_2's enable rise at 2.5074 ns and 2 fF read 68% slow
    if {[dict exists $instance initial]} {
        set node [node [dict get $instance output] $id]
        lassign $::setup::enable_pull on off
        set ramp $::setup::enable_pull_ramp
        set conductance [expr {([dict get $instance load] + $::setup::enable_pull_extra) * 1e-12 / ($::setup::enable_pull_tau * 1e-9)}]
        lappend lines "vpull_$id pull_$id 0 pwl(0 0 [number $on]n 0 [number [expr {$on + $ramp}]]n [number $conductance]\
            [number $off]n [number $conductance] [number [expr {$off + $ramp}]]n 0)"
        lappend lines "bpull_$id $node 0 i=v(pull_$id)*(v($node)-[expr {[dict get $instance initial] * $vdd}])"
    }
    set nodes [lmap port [dict get $description ports] {node $port $id}]
    lappend lines "xdut_$id $nodes [dict get $description name]"
    if {[dict exists $instance load]} {
        lappend lines "cload_$id [node [dict get $instance output] $id] 0 [dict get $instance load]p"

        # integrators: charge from VDD in fC, and energy from the inputs in fJ, on 1 fF each; the
        # resistors give the operating point a path, and over a 1 ms time constant lose nothing
        set power [input_power $description $id]
        lappend lines "fvdd_$id 0 qvdd_$id vvdd_$id 1" "cvdd_$id qvdd_$id 0 1f" "rvdd_$id qvdd_$id 0 1e12"
        lappend lines "bin_$id 0 qin_$id i=$power" "cin_$id qin_$id 0 1f" "rin_$id qin_$id 0 1e12"
    } elseif {[dict exists $instance output_load]} {
        foreach output [dict get $description outputs] {
            if {![dict exists $instance drive] || [dict get $instance drive] ne $output} {
                lappend lines "cload_${id}_[string tolower $output] [node $output $id] 0 [dict get $instance output_load]p"
            }
        }
    }
    return [join $lines \n]
}

proc decks::fill {template values} {
    set text $template
    foreach key [lsort -decreasing [dict keys $values]] {
        set text [string map [list "\${$key}" [dict get $values $key] "\$$key" [dict get $values $key]] $text]
    }
    return $text
}

proc decks::header {description corner netlist title} {
    dict create title $title vdd [dict get $corner vdd] temp [dict get $corner temp] \
        models [dict get $corner models] section [dict get $corner section] netlist $netlist
}

# a transient over the given instances, each pin moving once at start
proc decks::transient {description corner netlist title instances timing measures} {
    set blocks [lmap instance $instances {instance $description $corner $instance $timing}]
    set initial {}
    foreach instance $instances {
        set id [dict get $instance id]
        if {[dict exists $instance load]} {
            lappend initial ".ic v(qvdd_$id)=0 v(qin_$id)=0"
        }
    }
    set values [header $description $corner $netlist $title]
    dict set values instances [join $blocks \n\n]
    dict set values initial [join $initial \n]
    dict set values print_step [number [expr {[dict get $timing step] * 5}]]
    dict set values stop [number [dict get $timing stop]]
    dict set values max_step [number [dict get $timing step]]
    dict set values measures [join $measures \n]
    return [fill $::decks::transient $values]
}

proc decks::operating_point {description corner netlist title instances prints} {
    set blocks [lmap instance $instances {instance $description $corner $instance {}}]
    set values [header $description $corner $netlist $title]
    dict set values instances [join $blocks \n\n]
    dict set values prints [join $prints \n]
    return [fill $::decks::operating_point $values]
}
