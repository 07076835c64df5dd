set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source $root/gen/topology.tcl

set cores 0,1
set logs build/bench
set report reports/bench.md

# minutes on two cores, from the specification's budget table
set budgets {
    cells 3
    extract 1
    characterise 15
    demo 6
    signoff 25
    tests 3
}
set total_budget 53

proc configured_cells {} {
    set channel [open signoff/nest_slice.toml r]
    set text [read $channel]
    close $channel
    if {![regexp {cells = \[([^\]]*)\]} $text -> list]} {
        error "signoff/nest_slice.toml: no cells list"
    }
    string map {\" "" , " "} $list
}

# one make or shell step on the two cores, its output in its own log
proc step {name command} {
    global cores logs
    set log [file join $logs $name.log]
    set started [clock milliseconds]
    set status [catch {exec taskset -c $cores {*}$command >& $log} message]
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    puts [format "%-40s %8.1f s%s" $name $seconds [expr {$status ? "  failed, $log" : ""}]]
    return [list $seconds $status]
}

proc minutes {seconds} {
    format %.1f [expr {$seconds / 60.0}]
}

proc last_line {file} {
    if {![file isfile $file]} {
        return "no $file"
    }
    set channel [open $file r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    lindex $lines end
}

proc tsv_value {file column} {
    if {![file isfile $file]} {
        return -
    }
    set channel [open $file r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [split [lindex $lines 0] \t]
    set index [lsearch -exact $header $column]
    if {$index < 0} {
        return -
    }
    join [lmap line [lrange $lines 1 end] {lindex [split $line \t] $index}] " "
}

# the report's text from the measured steps
proc report_text {date commit times char_rows failed tests_line signoff_line} {
    global cores budgets total_budget
    set total [tcl::mathop::+ {*}[dict values $times]]
    set lines {}
    lappend lines "<!-- written by benches/bench.tcl (make bench) -->" ""
    lappend lines "# Bench of CI's steps" ""
    lappend lines "Run on $date at commit $commit, from a clean build under `taskset -c $cores` with NS_JOBS=2, and the characterisation as `make -j2 lib verilog` with NS_JOBS=1."
    lappend lines ""
    lappend lines "| step | minutes | budget (minutes) |" "|---|---|---|"
    set labels {
        cells {install check and `make cells`}
        extract {signoff extract of every cell}
        characterise {characterisation at both corners, merge and Verilog}
        demo {ns_demo (OpenROAD-flow-scripts)}
        signoff {signoff run, faults included}
        tests {project tests}
    }
    foreach name {cells extract characterise demo signoff tests} {
        set budget [dict get $budgets $name]
        if {[dict exists $times $name]} {
            set value [minutes [dict get $times $name]]
            if {[lsearch -glob $failed "$name*"] >= 0} {
                append value " (failed)"
            }
        } else {
            set value "not built yet"
        }
        lappend lines "| [dict get $labels $name] | $value | $budget |"
    }
    lappend lines "| total | [minutes $total] | $total_budget, within CI's 60 |" ""

    lappend lines "## Characterisation by cell" ""
    lappend lines "Each run's own seconds on one core; two runs go at once, so they add up to about twice the step's time." ""
    lappend lines "| cell | slow_1p08V_125C (s) | typ_1p20V_25C (s) | area (um2) | max_capacitance (pF) |" "|---|---|---|---|---|"
    foreach row $char_rows {
        lassign $row cell slow typical area limit
        lappend lines "| $cell | $slow | $typical | $area | $limit |"
    }
    lappend lines ""
    lappend lines "## Outcome" ""
    lappend lines "Tests: $tests_line" ""
    lappend lines "signoff: $signoff_line"
    if {[llength $failed] > 0} {
        lappend lines "" "Failed steps: [join $failed {, }]."
    }
    return [join $lines \n]\n
}

proc lef_area {file} {
    if {![file isfile $file]} {
        return -
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    if {![regexp {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)} $text -> width height]} {
        return -
    }
    format %.3f [expr {$width * $height}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set env(NS_JOBS) 2
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set commit [exec git rev-parse --short HEAD]
    if {[exec git status --porcelain --untracked-files=no] ne ""} {
        append commit " with uncommitted changes"
    }
    puts "make bench on cores $cores, $date, commit $commit"

    # from a clean build, so every step is timed from its sources
    file delete -force build
    file mkdir $logs

    set cells [configured_cells]
    set characterised {}
    foreach cell $cells {
        if {[dict get [topology::row cells/topology.tsv $cell] function] ne "-"} {
            lappend characterised $cell
        }
    }

    set times [dict create]
    set failed {}
    foreach {name command} {
        cells {make cells}
        extract {make extract}
    } {
        lassign [step $name $command] seconds status
        dict set times $name $seconds
        if {$status} {lappend failed $name}
    }

    # every cell and corner at once, two runs at a time with one ngspice each, so neither core
    # waits at the end of a run; each run records its own seconds
    set env(NS_JOBS) 1
    lassign [step characterise {make -j2 lib verilog}] seconds status
    set env(NS_JOBS) 2
    dict set times characterise $seconds
    if {$status} {lappend failed characterise}
    set char_rows {}
    foreach cell $characterised {
        set row [list $cell]
        foreach corner {slow_1p08V_125C typ_1p20V_25C} {
            set run_seconds [last_line build/char/$cell/$corner/seconds]
            lappend row [expr {[string is double -strict $run_seconds] ? $run_seconds : "-"}]
        }
        lappend row [lef_area build/lef/$cell.lef] \
            [tsv_value build/char/$cell/slow_1p08V_125C/max_capacitance.tsv max_capacitance_pf]
        lappend char_rows $row
    }

    foreach {name command} {
        demo {make demo}
        tests {tclsh tests/run.tcl}
        signoff {make signoff}
    } {
        lassign [step $name $command] seconds status
        dict set times $name $seconds
        if {$status} {lappend failed $name}
    }

    set total [tcl::mathop::+ {*}[dict values $times]]
    puts [format "%-40s %8.1f s (%s min against %d)" total $total [minutes $total] $total_budget]

    set channel [open $report w]
    puts -nonewline $channel [report_text $date $commit $times $char_rows $failed \
        [last_line $logs/tests.log] [last_line build/signoff.txt]]
    close $channel
    puts "wrote $report"
    exit [expr {[llength $failed] > 0}]
}
