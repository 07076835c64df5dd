# after the grid: fixes (FIRM, which DEF writes as FIXED) each stress copy of the plan at its step from a TopMetal1 stripe of its net
set plan_file [file normalize [file join [file dirname [info script]] .. .. build demo stress stress.tsv]]

source [file join [file dirname [info script]] stripes.tcl]
set block [ord::get_db_block]
if {[catch {core_stripes $block} stripes]} {
    error "stress_place: $stripes"
}

# rows by orientation, bottom up
set rows [dict create R0 {} MX {}]
foreach row [$block getRows] {
    set orient [$row getOrient]
    if {![dict exists $rows $orient]} {
        error "stress_place: row [$row getName] has orientation $orient"
    }
    set origin [$row getOrigin]
    set site [[$row getSite] getWidth]
    dict lappend rows $orient [list [$row getName] [lindex $origin 0] [lindex $origin 1] \
        [expr {[lindex $origin 0] + $site * [$row getSiteCount]}] $site]
}
foreach orient {R0 MX} {
    dict set rows $orient [lsort -integer -index 2 [dict get $rows $orient]]
}

set channel [open $plan_file r]
set lines [split [string trim [read $channel]] \n]
close $channel

# the left edges on the site grid from one cell width left of a stripe to its right edge
proc stress_steps {stripe width row_x site_width} {
    lassign $stripe stripe_x last
    set first [expr {$row_x + $site_width * int(ceil(double($stripe_x - $width - $row_x) / $site_width))}]
    list $first [expr {($last - $first) / $site_width + 1}]
}

proc stress_free {taken row_name x width} {
    if {![dict exists $taken $row_name]} {
        return 1
    }
    foreach span [dict get $taken $row_name] {
        if {$x < [lindex $span 1] && [lindex $span 0] < $x + $width} {
            return 0
        }
    }
    return 1
}

# each copy goes under the first stripe of its net with a free row of its orientation at its
# step; a stripe whose phase on the site grid leaves one step fewer takes that copy at its
# last step, so that no copy lands outside the range
set taken [dict create]
set placed 0
set plan_places {}
foreach line $lines {
    if {[string index $line 0] eq "#"} {
        continue
    }
    if {[llength [split $line \t]] != 6} {
        error "stress_place: $plan_file: '$line' is not six fields"
    }
    lassign [split $line \t] name cell net orient flip step
    set inst [$block findInst $name]
    if {$inst eq "NULL"} {
        error "stress_place: no instance $name in the netlist"
    }
    set master [$inst getMaster]
    if {[$master getName] ne $cell} {
        error "stress_place: $name is [$master getName], the plan says $cell"
    }
    set width [$master getWidth]
    set done 0
    foreach pass {exact last} {
        foreach stripe [dict get $stripes $net] {
            foreach row [dict get $rows $orient] {
                lassign $row row_name row_x row_y row_end site_width
                lassign [stress_steps $stripe $width $row_x $site_width] first count
                if {$step < $count} {
                    set x [expr {$first + $step * $site_width}]
                } elseif {$pass eq "last"} {
                    set x [expr {$first + ($count - 1) * $site_width}]
                } else {
                    continue
                }
                if {$x < $row_x || $x + $width > $row_end || ![stress_free $taken $row_name $x $width]} {
                    continue
                }
                dict lappend taken $row_name [list $x [expr {$x + $width}]]
                $inst setOrient [dict get {R0,N R0 R0,FN MY MX,N MX MX,FN R180} $orient,$flip]
                $inst setLocation $x $row_y
                $inst setPlacementStatus FIRM
                lappend plan_places [join [list $name $x $row_y [$inst getOrient]] \t]
                set done 1
                break
            }
            if {$done} {
                break
            }
        }
        if {$done} {
            break
        }
    }
    if {!$done} {
        error "stress_place: no free row of orientation $orient at step $step under a $net stripe for $name"
    }
    incr placed
}
set channel [open [file join [file dirname $plan_file] placed.tsv] w]
puts $channel [join $plan_places \n]
close $channel
puts "stress_place: $placed copies fixed under [llength [dict get $stripes VDD]] VDD and [llength [dict get $stripes VSS]] VSS stripes"
