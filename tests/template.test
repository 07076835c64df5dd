package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/gen/template.tcl
set good $root/template/sg13g2.tmpl
set cases $root/tests/cases/template
set scratch [makeDirectory template_cases]

# the good template with one case's edits: "key value" replaces, "+key value" adds, "-key" removes
proc edited {name} {
    global good cases scratch
    set channel [open $good r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set channel [open $cases/$name.edit r]
    set edits [split [string trimright [read $channel] \n] \n]
    close $channel
    foreach edit $edits {
        set key [string trimleft [lindex $edit 0] +-]
        switch [string index $edit 0] {
            + { lappend lines [string range $edit 1 end] }
            - { set lines [lsearch -all -inline -not -regexp $lines "^$key\\s"] }
            default {
                set index [lsearch -regexp $lines "^$key\\s"]
                lset lines $index $edit
            }
        }
    }
    set file $scratch/$name.tmpl
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
    return $file
}

# the message must name the file and the key
proc refusal {file key} {
    if {![catch {template::read $file} message]} {
        return "accepted"
    }
    if {[string first $file $message] < 0} {
        return "file not named: $message"
    }
    if {$key ne "" && ![string match "*: $key: *" $message]} {
        return "key not named: $message"
    }
    if {[string first \n $message] >= 0} {
        return "more than one line: $message"
    }
    return refused
}

test template-good {the project's template is read whole} -body {
    set values [template::read $good]
    list [dict get $values bit_pitch] [dict get $values column_unit] [expr {[dict size $values] > 40}]
} -result {3.78 0.48 1}

test template-good-widths {every cell width is a whole number of columns} -body {
    set values [template::read $good]
    set bad {}
    dict for {key value} $values {
        if {[string match cell_width_* $key] && abs($value / 0.48 - round($value / 0.48)) > 1e-6} {
            lappend bad $key
        }
    }
    set bad
} -result {}

foreach {name key} {
    missing_key rail_width
    unknown_key rail_height
    not_a_number rail_width
    off_grid rail_width
    off_grid_least rail_width
    width_past_column cell_width_ns_mux2i_gdi_1
    width_short_of_column cell_width_ns_mux2i_gdi_1
    metal2_track_past_grid metal2_track_a0
    metal2_track_outside_bit metal2_track_a0
    metal3_track_past_grid metal3_track_s
    strap_short_of_grid metal4_strap_vdd
    fixed_value_changed bit_pitch
    key_twice rail_width
    two_values rail_width
    negative rail_width
    tap_contact_pitch_short tap_contact_pitch
    tap_contact_pitch_long tap_contact_pitch
    tap_contact_offset_past tap_contact_offset
    nwell_below_kit nwell_bottom
    nwell_above_kit nwell_bottom
    band_gap_odd pdiff_bottom
    metal3_end_short metal3_end
    metal2_track_near_bottom metal2_track_a1
    metal2_track_near_top metal2_track_z
    strap_past_tap_side metal4_strap_vss
    straps_too_close metal4_strap_vss
    strap_narrow metal4_strap_width
    strap_end_short metal4_strap_end
    strap_end_past_via metal4_strap_end
    rail_narrower_than_kit rail_width
    rail_wider_than_kit rail_width
    rail_drawn rail_width
    psd_band_below_kit psd_band_top
    psd_band_above_kit psd_band_top
    psd_band_drawn_low psd_band_top
    psd_band_drawn psd_band_top
    diffusion_side_past_half_space diffusion_side
    diffusion_side_drawn diffusion_side
    diffusion_side_moves_select_pad metal1_space
    metal1_space_past_select_pad metal1_space
    metal1_space_drawn metal1_space
    metal1_space_drawn_far metal1_space
    select_pad_long metal1_space
    via_pad_past_data_column diffusion_side
    metal3_track_s_at_side metal3_track_s
    metal3_track_te_b_at_side metal3_track_te_b
    free_track_on_tap_pad_low metal2_track_free
    free_track_on_tap_pad_high metal2_track_free
} {
    test template-$name "the reader refuses $name and names $key" -body {
        refusal [edited $name] $key
    } -result refused
}

# the side shapes as the reader places them, against the edges of the drawn cells' LEF
test template-side-shapes-drawn {every side shape of the project's template has an edge where the built LEF has one} -body {
    source $root/gen/lef.tcl
    set values [template::read $good]
    set layers {m1 Metal1 m2 Metal2 m3 Metal3 via1 Via1 via2 Via2 poly GatPoly}
    set missing {}
    set count 0
    foreach {cell key shape layer side edge placed} [template::side_shapes $values] {
        set channel [open $root/build/lef/$cell.lef r]
        set shapes [lef::shapes [read $channel]]
        close $channel
        set found 0
        dict for {owner rects} $shapes {
            foreach rect $rects {
                lassign $rect name x1 y1 x2 y2
                if {$name eq [dict get $layers $layer] && abs(($side eq "left" ? $x1 : $x2) - $edge) < 1e-6} {
                    set found 1
                }
            }
        }
        if {!$found} {
            lappend missing [format "%s %s %s %s %.3f" $cell $shape $layer $side $edge]
        }
        incr count
    }
    list [expr {$count > 20}] $missing
} -result {1 {}}

test template-select-pad-today {the GDI select pad's Metal1, Metal2 and Via1 start 0.100, 0.105 and 0.110 from the side} -body {
    set edges {}
    foreach {cell key shape layer side edge placed} [template::side_shapes [template::read $good]] {
        if {$shape eq "select pad"} {
            lappend edges $layer [format %.3f $edge]
        }
    }
    set edges
} -result {m1 0.100 m2 0.105 via1 0.110}

test template-side-shapes-missing-key {side shapes without metal1_space are refused} -body {
    template::side_shapes [dict remove [template::read $good] metal1_space]
} -returnCodes error -result {side shapes need metal1_space}

# the kit's rails, read from its LEF, where every macro's VDD and VSS carry them
test template-kit-rail {every sg13g2_stdcell macro's rails are kit_rail_width wide and centred on the bit edges} -body {
    set file $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef
    set channel [open $file r]
    set lines [split [read $channel] \n]
    close $channel
    set widths [dict create]
    set rails [dict create]
    set macro ""
    set pin ""
    foreach line $lines {
        set words [regexp -all -inline {[^\s;]+} $line]
        if {[regexp {^MACRO (\S+)} $line -> name]} {
            set macro $name
            continue
        }
        if {$macro eq ""} {
            continue
        }
        switch -- [lindex $words 0] {
            SIZE { dict set widths $macro [lindex $words 1] }
            PIN { set pin [lindex $words 1] }
            RECT {
                lassign [lrange $words 1 4] x1 y1 x2 y2
                if {$pin in {VDD VSS} && $x1 <= 0 && $x2 >= [dict get $widths $macro]} {
                    dict lappend rails "$macro $pin" [list $y1 $y2]
                }
            }
        }
    }
    set wrong {}
    foreach macro [dict keys $widths] {
        foreach {pin edge} {VDD 3.78 VSS 0} {
            set expected [list [expr {$edge - $template::kit_rail_width / 2.0}] [expr {$edge + $template::kit_rail_width / 2.0}]]
            set found [expr {[dict exists $rails "$macro $pin"] ? [dict get $rails "$macro $pin"] : {}}]
            if {[llength $found] != 1 || abs([lindex $found 0 0] - [lindex $expected 0]) > 1e-6
                    || abs([lindex $found 0 1] - [lindex $expected 1]) > 1e-6} {
                lappend wrong "$macro $pin $found"
            }
        }
    }
    list [expr {[dict size $widths] > 50}] $wrong
} -result {1 {}}

test template-empty {an empty template is refused} -body {
    refusal $cases/empty.tmpl ""
} -result refused

test template-comments-only {a template of comments alone is refused} -body {
    refusal $cases/comments_only.tmpl ""
} -result refused

test template-missing-file {a missing template is refused} -body {
    refusal $scratch/no_such.tmpl ""
} -result refused

# one make_cell run in batch Magic with the given environment; its exit status and its make_cell line
proc generate {settings} {
    global root
    set status [catch {
        exec env {*}$settings \
            magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
            $root/gen/make_cell.tcl </dev/null 2>@1
    } output]
    return [list $status [lsearch -inline [split $output \n] "make_cell:*"]]
}

# the generator stops on a bad template before it writes anything
test template-generator-writes-nothing {make_cell exits non-zero, names the key and writes no view} -body {
    set build [makeDirectory generator_build]
    set template [edited off_grid]
    lassign [generate [list CELL=ns_mux2i_gdi_1 TEMPLATE=$template BUILD=$build]] status line
    list $status [string match "*$template: rail_width: *" $line] \
        [llength [glob -nocomplain -directory $build -type f */*]]
} -result {1 1 0}

test generator-missing-recipe {make_cell stops on a cell with no recipe and names the file} -body {
    set build [makeDirectory generator_recipe]
    lassign [generate [list CELL=ns_nothing_1 BUILD=$build]] status line
    list $status [string match "*gen/cells/ns_nothing_1.tcl: no recipe*" $line]
} -result {1 1}

test generator-gate-length {make_cell stops when gate_length is one step past the schematic's length} -body {
    set build [makeDirectory generator_gate_length]
    set template [edited gate_length_past_schematic]
    lassign [generate [list CELL=ns_tinv_1 TEMPLATE=$template BUILD=$build]] status line
    list $status [string match "*$template: gate_length: *cells/ns_tinv_1.spice" $line] \
        [llength [glob -nocomplain -directory $build -type f */*]]
} -result {1 1 0}

test generator-drc {make_cell stops on a cell that Magic's DRC flags, names the rule and writes no view} -body {
    set build [makeDirectory generator_drc]
    lassign [generate [list CELL=ns_mux2i_gdi_1 BUILD=$build RECIPES=$root/tests/cases/generator_space]] status line
    list $status [string match "*M1.b*" $line] [llength [glob -nocomplain -directory $build */*]]
} -result {1 1 0}

test generator-strip-past-side {make_cell stops when ns_tinv_1's strip runs past its side, before Magic's DRC and with no view} -body {
    set build [makeDirectory generator_strip]
    set template [edited tinv_narrow]
    lassign [generate [list CELL=ns_tinv_1 TEMPLATE=$template BUILD=$build]] status line
    list $status $line [llength [glob -nocomplain -directory $build -type f */*]]
} -match glob -result {1 {make_cell: */gen/cells/ns_tinv_1.tcl: ns_tinv_1: the enable inverter and stack strip ends at 1.975 after its Z column, past the cell width 1.920 less diffusion_side 0.150 (1.770)} 0}

test generator-narrow-metal {a Metal1 line one step narrower than metal1_width stops the recipe before Magic's DRC} -body {
    set build [makeDirectory generator_narrow]
    lassign [generate [list CELL=ns_mux2i_gdi_1 BUILD=$build RECIPES=$root/tests/cases/generator]] status line
    list $status [string match "*m1 rectangle * is narrower than metal1_width" $line]  [llength [glob -nocomplain -directory $build */*]]
} -result {1 1 0}

test generator-free-track-metal2 {make_cell stops when Metal2 comes one step within metal_space of the free track, before Magic's DRC and with no view} -body {
    set build [makeDirectory generator_free_metal2]
    lassign [generate [list CELL=ns_tbuf_2 BUILD=$build RECIPES=$root/tests/cases/generator_free_track_metal2]] status line
    list $status $line [llength [glob -nocomplain -directory $build -type f */*]]
} -match glob -result {1 {make_cell: */ns_tbuf_2.tcl: ns_tbuf_2: Metal2 at 0.480 * um comes within metal_space (0.210) of the line on the free track metal2_track_free at 1.680} 0}

test generator-free-track-at-space {a Metal2 line exactly metal_space from the free track is drawn} -body {
    set build [makeDirectory generator_free_at]
    lassign [generate [list CELL=ns_tbuf_2 BUILD=$build RECIPES=$root/tests/cases/generator_free_track_at]] status line
    list $status [file exists $build/gds/ns_tbuf_2.gds]
} -result {0 1}

test generator-free-track-via {make_cell stops on a Via1 cut one step onto the free track's line} -body {
    set build [makeDirectory generator_free_via]
    lassign [generate [list CELL=ns_tbuf_2 BUILD=$build RECIPES=$root/tests/cases/generator_free_track_via]] status line
    list $status $line [llength [glob -nocomplain -directory $build -type f */*]]
} -match glob -result {1 {make_cell: */ns_tbuf_2.tcl: ns_tbuf_2: Via1 at * um lies under the line on the free track metal2_track_free at 1.680} 0}

cleanupTests
