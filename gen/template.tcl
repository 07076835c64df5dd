namespace eval template {
    variable fixed {
        grid 0.005
        bit_pitch 3.78
        column_unit 0.48
        metal2_track_pitch 0.42
        metal3_track_pitch 0.48
    }

    # every other key and the grid its value must sit on
    variable kinds {
        rail_width length
        tap_width length
        tap_contact_pitch length
        tap_contact_offset length
        nwell_bottom length
        nwell_side_overhang length
        nwell_top_overhang length
        ndiff_bottom length
        ndiff_top length
        pdiff_bottom length
        pdiff_top length
        diffusion_side length
        psd_band_bottom length
        psd_band_top length
        psd_side_overhang length
        contact_size length
        contact_diffusion_enclosure length
        contact_gate_space length
        gate_space length
        gate_length length
        gate_extension length
        diffusion_space length
        poly_contact_enclosure length
        poly_contact_diffusion_space length
        metal1_contact_end length
        metal1_width length
        metal1_space length
        via_size length
        via_end length
        via_metal1_side length
        metal1_pad_length length
        metal_width length
        metal_space length
        pin_length length
        metal2_track_a0 metal2_track
        metal2_track_a1 metal2_track
        metal2_track_out metal2_track
        metal2_track_a metal2_track
        metal2_track_z metal2_track
        metal2_track_free metal2_track
        metal3_track_s metal3_track
        metal3_track_te_b metal3_track
        metal3_end length
        power_grid_pad_reach length
        power_grid_metal3_reach length
        power_grid_cut_reach length
        cut_space length
        metal4_strap_vdd column
        metal4_strap_vss column
        metal4_strap_width length
        metal4_strap_end length
        cell_width_ns_mux2i_gdi_1 width
        cell_width_ns_mux2_tg_1 width
        cell_width_ns_tinv_1 width
        cell_width_ns_tinv_2 width
        cell_width_ns_tinv_4 width
        cell_width_ns_tap_1 width
        cell_width_ns_tbuf_2 width
    }

    # sg13g2_stdcell at every cell side, read from the kit's GDS: the NWell edge, the Metal1
    # rails (-0.22 to 0.22 and 3.56 to 4.00) and the top of the pSD band
    variable kit_nwell_bottom 1.75
    variable kit_rail_width 0.44
    variable kit_psd_band_top 3.60

    # magic's cifoutput writes each Via1 to Via3 cut this far inside the via it paints
    # (squares-grid border), so a 0.20 via is a 0.19 cut
    variable via_cut_border 0.005

    # each layer that a side shape may be on, with its space key and rule
    variable side_layers {
        m1 {Metal1 metal1_space M1.b}
        m2 {Metal2 metal_space M2.b}
        m3 {Metal3 metal_space M3.b}
        via1 {Via1 cut_space V1.b}
        via2 {Via2 cut_space V2.b}
        poly {GatPoly gate_space Gat.b}
    }
}

proc template::fail {file key message} {
    if {$key eq ""} {
        error "template $file: $message"
    }
    error "template $file: $key: $message"
}

# true when value is a whole multiple of step, to a thousandth of the grid
proc template::on_grid {value step} {
    set ratio [expr {double($value) / double($step)}]
    return [expr {abs($ratio - round($ratio)) < 1e-6}]
}

proc template::read {file} {
    variable fixed
    variable kinds

    if {![file isfile $file] || ![file readable $file]} {
        fail $file "" "missing or unreadable"
    }
    set channel [open $file r]
    set text [::read $channel]
    close $channel

    set values [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            fail $file [lindex $fields 0] "line $number is not a key and one value"
        }
        lassign $fields key value
        if {![dict exists $fixed $key] && ![dict exists $kinds $key]} {
            fail $file $key "unknown key"
        }
        if {[dict exists $values $key]} {
            fail $file $key "given twice"
        }
        if {![string is double -strict $value]} {
            fail $file $key "'$value' is not a number"
        }
        dict set values $key $value
    }
    if {[dict size $values] == 0} {
        fail $file "" "empty"
    }

    # the fixed values first, since the others are checked on their grids
    dict for {key expected} $fixed {
        if {![dict exists $values $key]} {
            fail $file $key "missing"
        }
        if {abs([dict get $values $key] - $expected) > 1e-9} {
            fail $file $key "must be $expected"
        }
    }
    set grid [dict get $values grid]
    set column [dict get $values column_unit]
    set pitch [dict get $values bit_pitch]

    dict for {key kind} $kinds {
        if {![dict exists $values $key]} {
            fail $file $key "missing"
        }
        set value [dict get $values $key]
        if {$value <= 0} {
            fail $file $key "$value is not positive"
        }
        if {![on_grid $value $grid]} {
            fail $file $key "$value is off the $grid grid"
        }
        switch $kind {
            width {
                if {![on_grid $value $column]} {
                    fail $file $key "$value is not a multiple of the column unit $column"
                }
            }
            column - metal3_track {
                set step [expr {$kind eq "column" ? $column : [dict get $values metal3_track_pitch]}]
                if {![on_grid $value $step]} {
                    fail $file $key "$value is off the $step track grid"
                }
            }
            metal2_track {
                set step [dict get $values metal2_track_pitch]
                if {![on_grid $value $step]} {
                    fail $file $key "$value is off the $step track grid"
                }
                if {$value >= $pitch} {
                    fail $file $key "$value is not inside the bit pitch $pitch"
                }
            }
        }
    }
    cross_check $file $values
    return $values
}

# pads and lines near a cell side, placed from the keys as the recipes place them
# (cell, the key a refusal names, shape, layer, side, edge and what placed it)
proc template::side_shapes {values} {
    variable via_cut_border
    foreach key {diffusion_side contact_diffusion_enclosure contact_size contact_gate_space gate_length
            metal1_space metal1_contact_end metal1_pad_length poly_contact_enclosure via_size via_end
            via_metal1_side metal_width metal3_track_s metal3_track_te_b
            cell_width_ns_mux2i_gdi_1 cell_width_ns_mux2_tg_1 cell_width_ns_tinv_1
            cell_width_ns_tinv_2 cell_width_ns_tinv_4} {
        if {![dict exists $values $key]} {
            error "side shapes need $key"
        }
    }
    dict with values {}
    set via_half [expr {$via_size / 2.0}]
    set pad_half [expr {$via_half + $via_metal1_side}]
    set via_along [expr {$via_half + $via_end}]
    set cut_half [expr {$via_half - $via_cut_border}]
    set line_half [expr {max($metal_width, $via_size) / 2.0}]
    set first_contact [expr {$diffusion_side + $contact_diffusion_enclosure}]
    set first_column [format "the first contact column starts at %.3f, diffusion_side %.3f plus contact_diffusion_enclosure %.3f" \
        $first_contact $diffusion_side $contact_diffusion_enclosure]
    set shapes {}

    # ns_mux2i_gdi_1 select pad, metal1_space short of the node column
    set cell ns_mux2i_gdi_1
    set x_node [expr {$first_contact + $contact_size + 2 * $contact_gate_space + $gate_length}]
    set select_right [expr {$x_node - $metal1_space}]
    set select_left [expr {$select_right - $metal1_pad_length}]
    set x_select_via [expr {$select_left + $pad_half}]
    set x_select_contact [expr {$select_right - $metal1_contact_end - $contact_size}]
    set placed [format "the pad ends metal1_space %.3f short of the node column, which diffusion_side %.3f and the GDI strip place at %.3f, and is metal1_pad_length %.3f long" \
        $metal1_space $diffusion_side $x_node $metal1_pad_length]
    lappend shapes \
        $cell metal1_space "select pad" m1 left [expr {min($select_left, $x_select_contact - $metal1_contact_end)}] $placed \
        $cell metal1_space "select pad" m2 left [expr {$x_select_via - $via_half}] $placed \
        $cell metal1_space "select pad" via1 left [expr {$x_select_via - $cut_half}] $placed \
        $cell metal1_space "select gate contact" poly left [expr {$x_select_contact - $poly_contact_enclosure}] $placed

    # ns_mux2i_gdi_1 data vias on the first column, output via on the last
    set x_data_via [expr {$first_contact + $contact_size / 2.0}]
    lappend shapes \
        $cell diffusion_side "data vias" m1 left [expr {min($first_contact, $x_data_via - $pad_half)}] $first_column \
        $cell diffusion_side "data vias" m2 left [expr {$x_data_via - $via_half}] $first_column \
        $cell diffusion_side "data vias" via1 left [expr {$x_data_via - $cut_half}] $first_column
    set x_output [expr {$cell_width_ns_mux2i_gdi_1 - $first_contact - $contact_size}]
    set x_output_via [expr {$x_output + $contact_size / 2.0}]
    set placed [format "the output column ends diffusion_side %.3f plus contact_diffusion_enclosure %.3f inside the right side" \
        $diffusion_side $contact_diffusion_enclosure]
    lappend shapes \
        $cell diffusion_side "output via" m1 right [expr {max($x_output + $contact_size, $x_output_via + $pad_half)}] $placed \
        $cell diffusion_side "output via" m2 right [expr {$x_output_via + $via_half}] $placed \
        $cell diffusion_side "output via" via1 right [expr {$x_output_via + $cut_half}] $placed

    # ns_mux2_tg_1 first column and S stack, with the select contact metal1_space clear of the stack's pad
    set cell ns_mux2_tg_1
    set x_sb [expr {max($first_contact + $contact_size + $gate_length + 2 * $contact_gate_space,
        $metal3_track_s + $pad_half + $metal1_space)}]
    set x_select_contact [expr {$x_sb - $metal1_space - $contact_size}]
    set placed [format "metal3_track_s is %.3f and the select gate contact ends metal1_space %.3f short of the SB column at %.3f" \
        $metal3_track_s $metal1_space $x_sb]
    lappend shapes \
        $cell diffusion_side "select inverter's rail column" m1 left $first_contact $first_column \
        $cell metal3_track_s "S stack" m1 left [expr {min($metal3_track_s - $pad_half, $x_select_contact)}] $placed \
        $cell metal3_track_s "select gate contact" poly left [expr {$x_select_contact - $poly_contact_enclosure}] $placed

    # first column of the tri-state inverters
    foreach cell {ns_tinv_1 ns_tinv_2 ns_tinv_4} {
        lappend shapes $cell diffusion_side "TE column" m1 left $first_contact $first_column
    }

    # Metal3 tracks and their via stacks, Via2 alone in ns_mux2i_gdi_1 and along the track in the tri-state inverters
    set placed [format "metal3_track_s is %.3f" $metal3_track_s]
    foreach cell {ns_mux2i_gdi_1 ns_mux2_tg_1} {
        foreach side {left right} sign {-1 1} {
            lappend shapes \
                $cell metal3_track_s "S line" m3 $side [expr {$metal3_track_s + $sign * $line_half}] $placed \
                $cell metal3_track_s "S stack" via2 $side [expr {$metal3_track_s + $sign * $cut_half}] $placed
        }
    }
    lappend shapes \
        ns_mux2i_gdi_1 metal3_track_s "S stack" m2 right [expr {$metal3_track_s + $via_half}] $placed \
        ns_mux2_tg_1 metal3_track_s "S stack" m2 left [expr {$metal3_track_s - $line_half}] $placed \
        ns_mux2_tg_1 metal3_track_s "S stack" via1 left [expr {$metal3_track_s - $cut_half}] $placed \
        ns_mux2_tg_1 metal3_track_s "S stack" via1 right [expr {$metal3_track_s + $cut_half}] $placed
    set cell ns_tinv_1
    set track $metal3_track_te_b
    set reach [expr {max($via_along, $metal_width / 2.0)}]
    set placed [format "metal3_track_te_b is %.3f" $track]
    # the TE_B Metal1 of ns_tinv_2 and ns_tinv_4 runs on past the stack, so only ns_tinv_1's ends there
    lappend shapes $cell metal3_track_te_b "TE_B stack" m1 right [expr {$track + $via_along}] $placed
    foreach cell {ns_tinv_1 ns_tinv_2 ns_tinv_4} {
        foreach side {left right} sign {-1 1} {
            lappend shapes \
                $cell metal3_track_te_b "TE_B stack" m2 $side [expr {$track + $sign * $reach}] $placed \
                $cell metal3_track_te_b "TE_B stack" m3 $side [expr {$track + $sign * $reach}] $placed \
                $cell metal3_track_te_b "TE_B stack" via1 $side [expr {$track + $sign * $cut_half}] $placed \
                $cell metal3_track_te_b "TE_B stack" via2 $side [expr {$track + $sign * $cut_half}] $placed
        }
    }
    return $shapes
}

# limits between keys, each from a kit rule met beside kit cells or under a block's power grid
proc template::cross_check {file values} {
    variable kit_nwell_bottom
    variable kit_rail_width
    variable kit_psd_band_top
    variable side_layers
    dict with values {}
    set small 1e-9

    foreach {key expected} [list tap_contact_pitch $column_unit tap_contact_offset [expr {$column_unit / 2.0}]] {
        if {abs([dict get $values $key] - $expected) > $small} {
            fail $file $key "must be $expected, so tap contacts meet the kit rows' at [expr {$column_unit / 2.0}] + $column_unit k (CntB.a1)"
        }
    }
    if {abs($nwell_bottom - $kit_nwell_bottom) > $small} {
        fail $file nwell_bottom "$nwell_bottom is not $kit_nwell_bottom, the kit cells' NWell edge, so a neighbour's well would leave a notch (NW.b)"
    }
    if {abs($rail_width - $kit_rail_width) > $small} {
        fail $file rail_width "$rail_width is not $kit_rail_width, the width of the kit cells' rails, so a kit neighbour's rail would leave a step (M1.b, M1.e)"
    }
    if {abs($psd_band_top - $kit_psd_band_top) > $small} {
        fail $file psd_band_top "$psd_band_top is not $kit_psd_band_top, the kit cells' pSD band edge, so a kit neighbour's band would leave a step (pSD.b)"
    }
    if {![on_grid [expr {($ndiff_top + $pdiff_bottom) / 2.0}] $grid]} {
        fail $file pdiff_bottom "ndiff_top plus pdiff_bottom is an odd number of grid steps, so gate contacts midway between the bands fall off the grid"
    }

    # clear of a neighbour at the cell sides, taken as the same cell mirrored
    if {$diffusion_side < $diffusion_space / 2.0 - $small} {
        fail $file diffusion_side "$diffusion_side is less than half of diffusion_space ([expr {$diffusion_space / 2.0}]), so outer diffusion of abutting cells comes closer than diffusion_space (Act.b)"
    }
    foreach {cell key shape layer side edge placed} [side_shapes $values] {
        lassign [dict get $side_layers $layer] name space rule
        set least [expr {[dict get $values $space] / 2.0}]
        set width [dict get $values cell_width_$cell]
        if {$side eq "left" && $edge < $least - $small} {
            fail $file $key [format "the %s of %s's %s starts at %.3f, less than half of %s (%g) from the left side, so it meets a mirrored neighbour's (%s), since %s" \
                $name $cell $shape $edge $space $least $rule $placed]
        }
        if {$side eq "right" && $edge > $width - $least + $small} {
            fail $file $key [format "the %s of %s's %s ends at %.3f, less than half of %s (%g) inside the right side at %.3f, so it meets a mirrored neighbour's (%s), since %s" \
                $name $cell $shape $edge $space $least $width $rule $placed]
        }
    }

    # clear of the power grid's pads on the rails
    if {$metal3_end < $power_grid_metal3_reach + $metal_space - $small} {
        fail $file metal3_end "$metal3_end is closer to a bit edge than the power grid's Metal3 pads plus metal_space (M3.b)"
    }
    set clearance [expr {$power_grid_pad_reach + $metal_space}]
    foreach key [lsort [dict keys $values metal2_track_*]] {
        if {$key eq "metal2_track_pitch"} {
            continue
        }
        set track [dict get $values $key]
        if {$track - $metal_width / 2.0 < $clearance - $small || $track + $metal_width / 2.0 > $bit_pitch - $clearance + $small} {
            fail $file $key "a Metal2 line on $track comes within $clearance of a bit edge, too close to the power grid's pads (M2.b)"
        }
    }

    # tap cell straps and their via stacks
    if {$metal4_strap_width < $metal_width - $small} {
        fail $file metal4_strap_width "$metal4_strap_width is narrower than metal_width (M4.a)"
    }
    set stack [expr {$via_size / 2.0 + $via_metal1_side}]
    foreach key {metal4_strap_vdd metal4_strap_vss} {
        set strap [dict get $values $key]
        if {$strap - $metal4_strap_width / 2.0 < $metal_space / 2.0 - $small
                || $strap + $metal4_strap_width / 2.0 > $cell_width_ns_tap_1 - $metal_space / 2.0 + $small
                || $strap - $stack < $metal1_space / 2.0 - $small
                || $strap + $stack > $cell_width_ns_tap_1 - $metal1_space / 2.0 + $small} {
            fail $file $key "the strap at $strap or its via stack reaches within half a space of the tap cell's sides (M1.b, M4.b)"
        }
    }
    if {abs($metal4_strap_vdd - $metal4_strap_vss) < $metal4_strap_width + $metal_space - $small} {
        fail $file metal4_strap_vss "the two straps are closer than metal_width plus metal_space (M4.b)"
    }

    # the straps stop short of both rails and still cover their Via3 pads
    if {$metal4_strap_end < $power_grid_pad_reach + $metal_space - $small} {
        fail $file metal4_strap_end "straps ending $metal4_strap_end from a bit edge come within metal_space of the power grid's Metal4 pads, which a strap's own net merges with or misses by less than a space (M4.a, M4.b)"
    }
    set offset [tap_stack_offset $power_grid_pad_reach $power_grid_metal3_reach $power_grid_cut_reach \
        $metal_space $cut_space $via_size $via_end $grid]
    if {$metal4_strap_end > $offset - $via_size / 2.0 - $via_end + $small} {
        fail $file metal4_strap_end "straps ending $metal4_strap_end from a bit edge no longer cover the Metal4 pad of their Via3 at $offset (V3.c)"
    }

    # a bit line on the free track crosses a tap column between its straps' Metal2 pads
    set pad_end [expr {$offset - $via_size / 2.0 - $via_end + $pin_length}]
    set lowest [expr {$pad_end + $metal_space + $metal_width / 2.0}]
    set highest [expr {$bit_pitch - $lowest}]
    if {$metal2_track_free < $lowest - $small || $metal2_track_free > $highest + $small} {
        fail $file metal2_track_free [format "a line on %s comes within metal_space of the tap cell's Metal2 pads, which reach %.3f from each bit edge, so it can only cross a tap column between %.3f and %.3f (M2.b)" \
            $metal2_track_free $pad_end $lowest $highest]
    }
}

# how far the tap cell's via stacks stand off their rails, so that their pads and cuts keep
# their spaces from a power grid's own stack on the same rail
proc template::tap_stack_offset {pad_reach metal3_reach cut_reach metal_space cut_space via_size via_end grid} {
    set along [expr {$via_size / 2.0 + $via_end}]
    expr {max($pad_reach + $metal_space + $along, $metal3_reach + $metal_space + $along,
        $cut_reach + $cut_space + $via_size / 2.0 - $grid)}
}
