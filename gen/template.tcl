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
        cell_width_ns_mux2i_gdi_1 width
        cell_width_ns_mux2_tg_1 width
        cell_width_ns_tinv_1 width
        cell_width_ns_tap_1 width
    }

    # the NWell edge of sg13g2_stdcell's cells
    variable kit_nwell_bottom 1.75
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

# limits between keys, each from a kit rule met beside kit cells or under a block's power grid
proc template::cross_check {file values} {
    variable kit_nwell_bottom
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
    if {![on_grid [expr {($ndiff_top + $pdiff_bottom) / 2.0}] $grid]} {
        fail $file pdiff_bottom "ndiff_top plus pdiff_bottom is an odd number of grid steps, so gate contacts midway between the bands fall off the grid"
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
}
