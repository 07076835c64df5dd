namespace eval swing_run {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $swing_run::root char setup.tcl]
source [file join $swing_run::root char pool.tcl]

proc swing_run::read_text {path} {
    if {![file isfile $path]} {
        error "$path: missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc swing_run::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc swing_run::corner {name} {
    variable root
    setup::corner [file join $root signoff nest_slice.limits.toml] $name
}

# the kit's own sg13g2_inv_1 subcircuit
proc swing_run::kit_inverter {} {
    set file [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![regexp -nocase {\n(\.subckt sg13g2_inv_1 .*?\n\.ends[^\n]*)} [read_text $file] -> text]} {
        error "$file: no sg13g2_inv_1"
    }
    return $text\n
}

# what signoff hands the bench: a header with the corner's models, temperature and vdd, the cells
# with the kit inverter, and a folder with a .spiceinit that loads the OSDI models
proc swing_run::prepare {folder corner extracted} {
    file delete -force $folder
    file mkdir [file join $folder init] [file join $folder run]
    write [file join $folder header.spice] [join [list "* [dict get $corner name]" \
        ".lib '[dict get $corner models]' [dict get $corner section]" \
        ".temp [dict get $corner temp]" ".param vdd=[dict get $corner vdd]"] \n]\n
    write [file join $folder cells.spice] "[read_text $extracted]\n[kit_inverter]"
    pool::spiceinit [file join $folder init] $corner
    dict create SIGNOFF_HEADER [file join $folder header.spice] \
        SIGNOFF_NETLIST [file join $folder cells.spice] \
        SIGNOFF_DIR [file join $folder run] \
        SIGNOFF_CORNER [dict get $corner name] SIGNOFF_VDD [dict get $corner vdd] SIGNOFF_SEED "" \
        SPICE_USERINIT_DIR [file join $folder init] HOME [file join $folder init]
}

# exit status, standard output and standard error of benches/swing.tcl under root, with only the
# given SIGNOFF_ variables set; standard error is kept in folder
proc swing_run::bench {root cell environment folder} {
    set words [list env]
    foreach name [array names ::env SIGNOFF_*] {
        lappend words -u $name
    }
    dict for {name value} $environment {
        lappend words $name=$value
    }
    file mkdir $folder
    set output [file join $folder stdout.txt]
    set errors [file join $folder stderr.txt]
    set here [pwd]
    cd $root
    try {
        set status [catch {exec {*}$words [info nameofexecutable] benches/swing.tcl {*}$cell > $output 2> $errors}]
    } finally {
        cd $here
    }
    list $status [string trim [read_text $output]] [string trim [read_text $errors]]
}

# figures printed as name = number
proc swing_run::figures {output} {
    set figures [dict create]
    foreach line [split $output \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![pool::number $value]} {
            error "unexpected line '$line'"
        }
        dict set figures $name $value
    }
    foreach name {low_pct high_pct} {
        if {![dict exists $figures $name]} {
            error "no $name in '$output'"
        }
    }
    return $figures
}
