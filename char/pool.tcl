namespace eval pool {
    variable running 0
    variable queue {}
    variable done
    variable results
    variable table
}

# at most nproc ngspice runs at once, fewer when NS_JOBS says so
proc pool::size {} {
    if {[catch {exec nproc} count] || ![string is integer -strict $count]} {
        set count 1
    }
    if {[info exists ::env(NS_JOBS)]} {
        if {![string is integer -strict $::env(NS_JOBS)] || $::env(NS_JOBS) < 1} {
            error "NS_JOBS '$::env(NS_JOBS)' is not a positive count"
        }
        set count [expr {min($count, $::env(NS_JOBS))}]
    }
    return $count
}

# each run's own .spiceinit, so nothing comes from HOME or from PDK
proc pool::spiceinit {folder corner} {
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    foreach file {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        puts $channel "osdi '[file join [dict get $corner osdi] $file]'"
    }
    close $channel
}

proc pool::prepare {folder corner deck} {
    file delete -force $folder
    file mkdir $folder
    spiceinit $folder $corner
    set channel [open [file join $folder deck.sp] w]
    puts -nonewline $channel $deck
    close $channel
}

# runs every job, a dict of key {folder names}, and returns key {ok values} or key {error message}
proc pool::run {jobs} {
    variable running 0
    variable queue [dict keys $jobs]
    variable results [dict create]
    variable table $jobs
    set limit [size]
    set root [pwd]
    set had_home [info exists ::env(HOME)]
    set home [expr {$had_home ? $::env(HOME) : ""}]

    while {[llength $queue] > 0 || $running > 0} {
        while {$running < $limit && [llength $queue] > 0} {
            set queue [lassign $queue key]
            set folder [file normalize [lindex [dict get $table $key] 0]]
            cd $folder
            set ::env(HOME) $folder
            set channel [open "|ngspice -b -o run.log deck.sp 2>@1" r]
            cd $root
            fconfigure $channel -blocking 0
            fileevent $channel readable [list pool::drain $channel $key]
            incr running
        }
        vwait pool::done
    }
    if {$had_home} {
        set ::env(HOME) $home
    } else {
        unset -nocomplain ::env(HOME)
    }
    return $results
}

proc pool::drain {channel key} {
    variable running
    variable results
    variable table
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel} message]
    lassign [dict get $table $key] folder names
    if {$status} {
        dict set results $key [list error "ngspice failed: [lindex [split $message \n] 0]"]
    } else {
        dict set results $key [read_log [file join $folder run.log] $names]
    }
    incr running -1
    set pool::done $key
}

# a finite number as ngspice prints it; Tcl's string is double also takes nan and inf
proc pool::number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# every named result, read back from the log; an aborted run counts as failed whatever it printed
proc pool::read_log {file names} {
    if {![file isfile $file]} {
        return [list error "no log $file"]
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    foreach pattern {{Timestep too small} {simulation\(s\) aborted} {^Error: (?!measure).*} {[Ff]atal.*}} {
        if {[regexp -line -- $pattern $text found]} {
            return [list error "run aborted: [string trim $found]"]
        }
    }
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([a-z0-9_.]+)\s*=\s*(\S+)} $line -> name value]} {
            dict set values $name $value
        }
    }
    set found [dict create]
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $values $key]} {
            if {[regexp -line "^Error: measure\\s+$key\\M.*" $text found]} {
                return [list error "no result $name: [string trim $found]"]
            }
            return [list error "no result $name"]
        }
        set value [dict get $values $key]
        if {![number $value]} {
            return [list error "$name is '$value', not a number"]
        }
        dict set found $name $value
    }
    return [list ok $found]
}
