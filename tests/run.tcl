set root [file normalize [file join [file dirname [info script]] ..]]
cd $root

# failures of the tests named here are listed as misses and do not fail the run
proc known_misses {file} {
    set names {}
    if {[file isfile $file]} {
        set channel [open $file r]
        foreach line [split [read $channel] \n] {
            set line [string trim $line]
            if {$line ne "" && [string index $line 0] ne "#"} {
                lappend names [lindex $line 0]
            }
        }
        close $channel
    }
    return $names
}

set misses [known_misses tests/known_misses]
set passed 0
set failed 0
set missed {}

# each suite runs in its own tclsh, so a crash is counted against that suite
foreach suite [lsort [glob -nocomplain tests/*.test]] {
    set status [catch {exec [info nameofexecutable] $suite 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        puts "run: $suite printed no summary"
        incr failed
        continue
    }
    incr passed $pass
    set names [regexp -all -inline -line {^==== (\S+) .*FAILED$} $output]
    set names [lsort -unique [lmap {line name} $names {set name}]]
    foreach name $names {
        if {$name in $misses} {
            lappend missed $name
            incr fail -1
        }
    }
    # a skipped test is not a pass
    incr failed [expr {$fail + $skip}]
    if {$status != 0 && $fail == 0 && $skip == 0 && [llength $names] == 0} {
        puts "run: $suite exited with an error"
        incr failed
    }
}

if {[llength $missed] > 0} {
    puts "known misses: [join $missed {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
