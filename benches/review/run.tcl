#!/usr/bin/env tclsh

set benches [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $benches]]

proc fail {message} {
    puts stderr "run.tcl: $message"
    exit 1
}

proc measure_names {deck} {
    set names {}
    foreach {line name} [regexp -all -line -inline -nocase {^\.meas(?:ure)?\s+\w+\s+(\S+)} $deck] {
        lappend names [string tolower $name]
    }
    return $names
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# kit and tool
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2]
set osdi [file join $kit libs.tech ngspice osdi]
foreach model {psp103.osdi psp103_nqs.osdi} {
    if {![file readable [file join $osdi $model]]} {
        fail "ihp-sg13g2 not found under PDK_ROOT ($model missing)"
    }
}
if {[auto_execok ngspice] eq ""} {
    fail "ngspice not found"
}

set cases $argv
if {[llength $cases] == 0} {
    foreach path [lsort [glob -directory $benches *.sp]] {
        set name [file rootname [file tail $path]]
        if {$name ne "trial_cells"} {
            lappend cases $name
        }
    }
}

foreach case $cases {
    set source [file join $benches $case.sp]
    if {![file readable $source]} {
        fail "$case: no deck $case.sp"
    }

    # run folder
    set folder [file join $root build review $case]
    file delete -force $folder
    file mkdir [file join $folder home]

    # the kit's own .spiceinit takes its OSDI paths from $PDK, which may name another kit
    set init "set num_threads=1\n"
    foreach model {psp103.osdi psp103_nqs.osdi} {
        append init "osdi '[file join $osdi $model]'\n"
    }
    write_file [file join $folder .spiceinit] $init

    set deck [string map [list {$PDK_ROOT} $env(PDK_ROOT)] [read_file $source]]
    write_file [file join $folder $case.sp] $deck
    file copy [file join $benches trial_cells.sp] $folder
    set names [measure_names $deck]
    if {[llength $names] == 0} {
        fail "$case.sp: no .meas results"
    }

    # simulate with an empty HOME
    set saved_home $env(HOME)
    set env(HOME) [file join $folder home]
    set saved_dir [pwd]
    cd $folder
    set status [catch {exec ngspice -b $case.sp -o $case.log >& console.log} message]
    cd $saved_dir
    set env(HOME) $saved_home
    if {$status} {
        fail "$case.sp: ngspice failed ($message), see [file join $folder $case.log]"
    }

    # read back every named result
    set log [read_file [file join $folder $case.log]]
    set start [string first "Measurements for" $log]
    if {$start < 0} {
        fail "$case.sp: no measurements in [file join $folder $case.log]"
    }
    set results [string range $log $start end]
    set failed {}
    set lines {}
    foreach name $names {
        if {![regexp -line -nocase "^\\s*$name\\s*=\\s*(\\S+)" $results -> value]} {
            lappend failed "$name (missing)"
        } elseif {![string is double -strict $value]} {
            lappend failed "$name ($value)"
        } else {
            lappend lines "$name = $value"
        }
    }
    if {[llength $failed] > 0} {
        fail "$case.sp: measure [join $failed {, }] failed"
    }
    puts [join $lines \n]
}
