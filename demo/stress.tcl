# tclsh demo/stress.tcl FOLDER: the stress copies of ns_demo, as a Verilog include and a placement plan
set root [file normalize [file join [file dirname [info script]] ..]]
source $root/gen/topology.tcl

namespace eval stress {
    variable site 0.48
    variable nets {VDD VSS}
    variable rows {R0 MX}
    variable flips {N FN}
}

proc stress::read_text {path} {
    if {![file isfile $path]} {
        error "stress: $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc stress::row_cells {config} {
    if {![regexp {\n\[library\][^\[]*?\ncells = \[([^\]]*)\]} "\n[read_text $config]" -> list]} {
        error "stress: $config has no cells list in \[library\]"
    }
    set cells [regexp -all -inline {[A-Za-z0-9_]+} $list]
    if {[llength $cells] == 0} {
        error "stress: $config lists no cells"
    }
    return $cells
}

proc stress::cell_width {lef cell} {
    if {![regexp "\n\\s*MACRO $cell\\s.*?\n\\s*SIZE (\[0-9.\]+) BY (\[0-9.\]+) ;" [read_text $lef] -> width height]} {
        error "stress: $lef gives no SIZE for $cell"
    }
    return $width
}

# the TopMetal1 stripe width of the platform's grid
proc stress::stripe_width {pdn} {
    if {![regexp {add_pdn_stripe[^\n]*-layer \{TopMetal1\} -width \{([0-9.]+)\}} [read_text $pdn] -> width]} {
        error "stress: $pdn has no TopMetal1 stripe width"
    }
    return $width
}

# the left edges from one cell width left of a stripe to its right edge, at most this many sites
proc stress::steps {width stripe} {
    variable site
    expr {int(floor(($width + $stripe) / $site + 1e-6)) + 1}
}

# outputs, inputs and the pin that chains one copy to the next, from the topology table
proc stress::pins {table cell} {
    set row [topology::row $table $cell]
    set function [dict get $row function]
    set pins [lsearch -all -inline -not -regexp [dict get $row pins] {^(VDD|VSS)$}]
    if {$function eq "-"} {
        if {[llength $pins] > 0} {
            error "stress: $cell has pins [join $pins] and no function"
        }
        return [list {} {}]
    }
    set outputs {}
    foreach assignment [split $function ";"] {
        if {![regexp {^\s*(\w+)\s*=} $assignment -> output]} {
            error "stress: $cell: function '$function' is not OUTPUT=EXPRESSION"
        }
        lappend outputs $output
    }
    set inputs [lmap pin $pins {expr {$pin in $outputs ? [continue] : $pin}}]
    if {[llength $inputs] == 0} {
        error "stress: $cell has outputs and no input"
    }
    list $outputs $inputs
}

proc stress::write {folder config table lefs pdn} {
    variable nets
    variable rows
    variable flips

    set stripe [stripe_width $pdn]
    set source [file tail $config]
    set plan [list "# written by demo/stress.tcl from $source; instance cell net row flip step"]
    set verilog [list "// written by demo/stress.tcl from $source" \
        "// copies of every row cell of the library for the power stripes, in chains from and to flip-flops" ""]
    set sources {}
    set ends {}
    set body {}

    foreach cell [row_cells $config] {
        set width [cell_width [format $lefs $cell] $cell]
        set count [steps $width $stripe]
        lassign [pins $table $cell] outputs inputs
        set chain_in [lindex $inputs 0]
        set chain_out [lindex $outputs 0]
        foreach pin $inputs {
            if {$pin ni $sources} {
                lappend sources $pin
            }
        }

        set index 0
        set previous "stress_source\[[lsearch $sources $chain_in]\]"
        foreach net $nets {
            foreach row $rows {
                foreach flip $flips {
                    for {set step 0} {$step < $count} {incr step} {
                        set name stress_${cell}_$index
                        lappend plan [join [list $name $cell $net $row $flip $step] \t]
                        if {[llength $outputs] == 0} {
                            lappend body "(* keep *) $cell $name ();"
                            incr index
                            continue
                        }
                        set connections {}
                        foreach pin $inputs {
                            if {$pin eq $chain_in} {
                                lappend connections ".$pin\($previous\)"
                            } else {
                                lappend connections ".$pin\(stress_source\[[lsearch $sources $pin]\]\)"
                            }
                        }
                        foreach pin $outputs {
                            lappend body "wire ${name}_$pin;"
                            lappend connections ".$pin\(${name}_$pin\)"
                            if {$pin ne $chain_out} {
                                lappend ends ${name}_$pin
                            }
                        }
                        lappend body "$cell $name ([join $connections {, }]);"
                        set previous ${name}_$chain_out
                        incr index
                    }
                }
            }
        }
        if {[llength $outputs] > 0} {
            lappend ends $previous
        }
    }

    # the sources shift in from din[0], and the chain ends meet in one flip-flop
    set width [llength $sources]
    lappend verilog "reg \[[expr {max($width, 2) - 1}]:0\] stress_source;" "reg stress_sink;" ""
    lappend verilog {*}$body ""
    lappend verilog "always @(posedge clk or negedge rst_n)" \
        "    if (!rst_n)" \
        "        stress_source <= 0;" \
        "    else if (cwe)" \
        "        stress_source <= {stress_source, din\[0\]};" "" \
        "always @(posedge clk or negedge rst_n)" \
        "    if (!rst_n)" \
        "        stress_sink <= 1'b0;" \
        "    else" \
        "        stress_sink <= ^{[join [lsort -unique $ends] {, }]};" "" \
        "assign stress_q = stress_sink;"

    file mkdir $folder
    foreach {file lines} [list ns_demo_stress.vh $verilog stress.tsv $plan] {
        set channel [open [file join $folder $file] w]
        puts $channel [join $lines \n]
        close $channel
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh demo/stress.tcl FOLDER"
        exit 2
    }
    if {[catch {
        stress::write [lindex $argv 0] $root/signoff/nest_slice.toml $root/cells/topology.tsv \
            $root/build/lef/%s.lef $env(FLOW_HOME)/platforms/ihp-sg13g2/pdn.tcl
    } message]} {
        puts stderr $message
        exit 1
    }
}
