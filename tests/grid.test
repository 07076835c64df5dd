package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/gen/template.tcl
source $root/gen/lef.tcl
set values [template::read $root/template/sg13g2.tmpl]
set cases $root/tests/cases/grid

set channel [open $root/signoff/nest_slice.toml r]
regexp {cells = \[([^\]]*)\]} [read $channel] -> list
close $channel
set drawn [string map {\" "" , " "} $list]

# shapes of a LEF that come closer to the power grid's via stacks on the rails than their
# layer's space, whatever their net, since a strap that merges with its own net's pad by a
# sliver or stops just past it breaks M4.a or M4.b as another net's would break M4.b
proc grid_conflicts {file values} {
    if {![file isfile $file]} {
        error "$file: missing"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    if {![regexp {\n\s*MACRO\s+\S+} $text]} {
        error "$file: no MACRO"
    }
    set shapes [lef::shapes $text]
    if {[dict size $shapes] == 0} {
        error "$file: no pin or obstruction shapes"
    }

    dict with values {}
    set limits [dict create \
        Metal2 [list $power_grid_pad_reach $metal_space] \
        Metal3 [list $power_grid_metal3_reach $metal_space] \
        Metal4 [list $power_grid_pad_reach $metal_space] \
        Via1 [list $power_grid_cut_reach $cut_space] \
        Via2 [list $power_grid_cut_reach $cut_space] \
        Via3 [list $power_grid_cut_reach $cut_space]]
    set conflicts {}
    dict for {owner list} $shapes {
        foreach shape $list {
            lassign $shape layer x1 y1 x2 y2
            if {![dict exists $limits $layer]} {
                continue
            }
            lassign [dict get $limits $layer] reach space
            foreach {net edge} [list VSS 0.0 VDD $bit_pitch] {
                if {$y2 < $edge - $reach} {
                    set gap [expr {$edge - $reach - $y2}]
                } elseif {$y1 > $edge + $reach} {
                    set gap [expr {$y1 - $edge - $reach}]
                } else {
                    set gap 0.0
                }
                if {$gap < $space - 1e-6} {
                    lappend conflicts [format "%s %s %.3f %.3f %.3f %.3f is %.3f from the %s grid pads" \
                        $owner $layer $x1 $y1 $x2 $y2 $gap $net]
                }
            }
        }
    }
    return $conflicts
}

foreach cell $drawn {
    test grid-$cell "$cell keeps every space to the power grid's via stacks" -body {
        grid_conflicts $root/build/lef/$cell.lef $values
    } -result {}
}

foreach {name expected} {
    metal3_inside {}
    metal3_one_step_closer {{S Metal3 0.380 0.305 0.580 3.470 is 0.205 from the VSS grid pads}}
    metal2_one_step_closer {{A1 Metal2 0.000 0.350 0.720 0.550 is 0.205 from the VSS grid pads}}
    cut_one_step_closer {{VSS Via1 0.865 0.310 1.055 0.500 is 0.215 from the VSS grid pads}}
    strap_one_step_longer {{VSS Metal4 0.840 0.355 1.080 3.430 is 0.205 from the VDD grid pads}}
    own_strap_into_rail {{VDD Metal4 0.360 0.355 0.600 3.780 is 0.000 from the VDD grid pads}}
    own_strap_one_step_longer {{VSS Metal4 0.840 0.350 1.080 3.425 is 0.205 from the VSS grid pads}}
} {
    test grid-case-$name "the case $name gives the conflicts expected" -body {
        grid_conflicts $cases/$name.lef $values
    } -result $expected
}

test grid-missing {a missing LEF fails} -body {
    grid_conflicts $cases/no_such.lef $values
} -returnCodes error -match glob -result {*no_such.lef: missing}

test grid-garbled {a RECT with three numbers fails} -body {
    grid_conflicts $cases/garbled.lef $values
} -returnCodes error -match glob -result {line *: RECT without a layer or four numbers}

test grid-no-macro {a LEF without a macro fails} -body {
    grid_conflicts $cases/no_macro.lef $values
} -returnCodes error -match glob -result {*no_macro.lef: no MACRO}

# every cut of the GDS is in the LEF, and no other; one KLayout run reads every GDS
set files [lmap cell $drawn {set gds $root/build/gds/$cell.gds}]
catch {exec klayout -b -r $root/tests/gds/cuts.rb -rd files=$files 2>@1} printed

proc gds_cuts {printed gds} {
    if {![regexp -line "^cuts: [string map {. \\.} $gds] (\\d+)$" $printed -> count]} {
        error "cuts.rb printed no count for $gds: [string range $printed end-300 end]"
    }
    set cuts {}
    foreach line [split $printed \n] {
        if {[lindex $line 0] eq "cut" && [lindex $line 1] eq $gds} {
            lappend cuts [lrange $line 2 end]
        }
    }
    if {[llength $cuts] != $count} {
        error "cuts.rb printed [llength $cuts] cuts of $gds and counted $count"
    }
    return [lsort $cuts]
}

proc lef_cuts {lef} {
    set channel [open $lef r]
    set shapes [lef::shapes [read $channel]]
    close $channel
    set cuts {}
    dict for {owner list} $shapes {
        foreach shape $list {
            if {[lindex $shape 0] in {Via1 Via2 Via3}} {
                lappend cuts [list [lindex $shape 0] {*}[lmap value [lrange $shape 1 end] {format %.3f $value}]]
            }
        }
    }
    return [lsort $cuts]
}

foreach cell $drawn gds $files {
    test cuts-$cell "$cell's LEF gives the GDS's Via1 to Via3 cuts" -body {
        set from_gds [gds_cuts $printed $gds]
        set from_lef [lef_cuts $root/build/lef/$cell.lef]
        expr {$from_gds eq $from_lef ? "equal, [llength $from_gds] cuts" : "GDS $from_gds LEF $from_lef"}
    } -match glob -result {equal, * cuts}
}

test cuts-missing {a GDS that cuts.rb cannot read gives no count, which fails} -body {
    catch {exec klayout -b -r $root/tests/gds/cuts.rb -rd files=$cases/no_such.gds 2>@1} missing
    gds_cuts $missing $cases/no_such.gds
} -returnCodes error -match glob -result {cuts.rb printed no count for *no_such.gds*}

# Metal2 and Via1 of a LEF on a track that the cell leaves free for a line routed across it:
# Metal2 closer than metal_space to that line, or a Via1 cut under it
proc free_track_conflicts {file values key} {
    if {![file isfile $file]} {
        error "$file: missing"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    if {![regexp {\n\s*MACRO\s+\S+} $text]} {
        error "$file: no MACRO"
    }
    set shapes [lef::shapes $text]
    if {[dict size $shapes] == 0} {
        error "$file: no pin or obstruction shapes"
    }
    set half [expr {[dict get $values metal_width] / 2.0}]
    set bottom [expr {[dict get $values $key] - $half}]
    set top [expr {[dict get $values $key] + $half}]
    set limits [dict create Metal2 [dict get $values metal_space] Via1 0.0]
    set conflicts {}
    dict for {owner list} $shapes {
        foreach shape $list {
            lassign $shape layer x1 y1 x2 y2
            if {![dict exists $limits $layer]} {
                continue
            }
            set gap [expr {max($bottom - $y2, $y1 - $top, 0.0)}]
            if {$gap < [dict get $limits $layer] - 1e-6 || ($layer eq "Via1" && $gap < 1e-6)} {
                lappend conflicts [format "%s %s %.3f %.3f %.3f %.3f is %.3f from the line on %s" \
                    $owner $layer $x1 $y1 $x2 $y2 $gap $key]
            }
        }
    }
    return $conflicts
}

# the cells that leave metal2_track_free to a neighbour's bit line
foreach cell {ns_tbuf_2} {
    test free-track-$cell "$cell has no Metal2 within metal_space of metal2_track_free and no Via1 on it" -body {
        free_track_conflicts $root/build/lef/$cell.lef $values metal2_track_free
    } -result {}
}

foreach {name expected} {
    free_below_at_space {}
    free_below_one_step_closer {{OBS Metal2 1.000 1.175 2.000 1.375 is 0.205 from the line on metal2_track_free}}
    free_above_at_space {}
    free_above_one_step_closer {{OBS Metal2 1.000 1.985 2.000 2.185 is 0.205 from the line on metal2_track_free}}
    free_via_one_step_below {}
    free_via_one_step_onto {{OBS Via1 1.000 1.395 2.000 1.585 is 0.000 from the line on metal2_track_free}}
} {
    test free-track-case-$name "the case $name gives the conflicts expected" -body {
        free_track_conflicts $cases/$name.lef $values metal2_track_free
    } -result $expected
}

test free-track-missing {a missing LEF fails} -body {
    free_track_conflicts $cases/no_such.lef $values metal2_track_free
} -returnCodes error -match glob -result {*no_such.lef: missing}

test free-track-garbled {a RECT with three numbers fails} -body {
    free_track_conflicts $cases/garbled.lef $values metal2_track_free
} -returnCodes error -match glob -result {line *: RECT without a layer or four numbers}

test free-track-no-macro {a LEF without a macro fails} -body {
    free_track_conflicts $cases/no_macro.lef $values metal2_track_free
} -returnCodes error -match glob -result {*no_macro.lef: no MACRO}

test free-track-no-key {a template without the key fails} -body {
    free_track_conflicts $root/build/lef/ns_tbuf_2.lef [dict remove $values metal2_track_free] metal2_track_free
} -returnCodes error -match glob -result {key "metal2_track_free" not known in dictionary}

cleanupTests
