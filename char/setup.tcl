namespace eval setup {}

# the kit's index grid and thresholds, as in sg13g2_stdcell
set setup::slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
set setup::loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
set setup::max_transition 2.5074

# ns from the input edge: the energy and pin charge window, stated in the Liberty, and the least
# length of a transient after its edge; every output edge within its max_capacitance settles in it
set setup::window 10.0

# ns, the largest step of a deck whose edges leave the outputs still
set setup::still_step 0.05

# ns of a transient over the whole window, which reads its energies and levels two of the largest
# steps before its stop
set setup::whole_interval [expr {$setup::window + 2 * $setup::still_step}]

# ns, the largest step of a grid deck: a buffered cell's internal edges stay fast under a heavy load,
# and against a 2 ps step 33 ps moved ns_mux2_tg_1's delays at 0.108 pF by 5 ps (1.2%) and 18 ps its
# select arc at 0.0648 pF by 2.9 ps (1.0%), while 20 ps moved the first by 0.5 ps
set setup::grid_step 0.015

# ns of a transient before its edge, from the operating point
set setup::lead 0.2

# an enable edge's output is pulled to the other rail from 0.4 ns to 1.9 ns through a conductance
# that charges its load and 10 fF more in a time constant of 0.1 ns, with 30 ps ramps, and the
# edge starts 2 ns plus half its ramp after the operating point
set setup::enable_pull {0.4 1.9}
set setup::enable_pull_ramp 0.03
set setup::enable_pull_tau 0.1
set setup::enable_pull_extra 0.01
set setup::enable_lead 2.0

# ns after the compare point's ramp at which a light-load compare deck stops, unless its supply
# current there would still creep over the window
set setup::compare_stop 3.0

# a grid deck that need not run the whole window stops this many output settling times after its
# input ramp, and this many ns later, where the quiet test reads whether its currents have settled
set setup::tail_settles 2.0
set setup::tail_pad 1.0

# share of vdd within which an output counts as settled
set setup::settle_tolerance 0.02

# side states are compared at these grid points (slew index, load index)
set setup::compare_points {{3 0} {3 6}}
set setup::capacitance_slew 0.0966

# the kit and corners of the locked limits file
proc setup::limits {file} {
    if {![file isfile $file]} {
        error "$file: missing"
    }
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel

    set kit ""
    set corners {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend corners $current
            }
            set inside [expr {$line eq {[[corner]]}}]
            set current [dict create]
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        set value [string trim [lindex [split $value #] 0]]
        set value [string trim $value \"]
        if {$inside} {
            dict set current $key $value
        } elseif {$key eq "kit"} {
            set kit $value
        }
    }
    if {$inside} {
        lappend corners $current
    }
    if {$kit eq ""} {
        error "$file: no kit"
    }
    return [dict create kit $kit corners $corners]
}

# one corner by name, with the kit's model library and section, refused when the machine lacks them
proc setup::corner {file name} {
    set limits [limits $file]
    set kit [dict get $limits kit]
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set kit_root [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $kit_root]} {
        error "kit $kit is not on this machine (no $kit_root)"
    }
    set found ""
    foreach corner [dict get $limits corners] {
        if {[dict exists $corner name] && [dict get $corner name] eq $name} {
            set found $corner
        }
    }
    if {$found eq ""} {
        error "corner $name is not in $file"
    }
    foreach key {process vdd temp} {
        if {![dict exists $found $key]} {
            error "$file: corner $name has no $key"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $found $key]]} {
            error "$file: corner $name: $key '[dict get $found $key]' is not a number"
        }
    }

    set models [file join $kit_root libs.tech ngspice models cornerMOSlv.lib]
    set osdi [file join $kit_root libs.tech ngspice osdi]
    if {![file isfile $models]} {
        error "kit $kit has no $models"
    }
    set section mos_[dict get $found process]
    set channel [open $models r]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.lib\\s+$section\\s*\$" $text]} {
        error "corner $name: process [dict get $found process] has no section $section in $models"
    }
    foreach file {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi} {
        if {![file isfile [file join $osdi $file]]} {
            error "kit $kit has no [file join $osdi $file]"
        }
    }
    dict set found kit $kit
    dict set found models $models
    dict set found section $section
    dict set found osdi $osdi
    return $found
}

# max_capacitance of every corner comes from this one
set setup::limit_corner slow_1p08V_125C
