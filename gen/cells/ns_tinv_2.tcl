set width $t(cell_width_$cell)
draw::boundary $width
draw::rails $width

# ns_tinv_4 draws with this recipe too; the drive in the name is the number of stack fingers
if {![regexp {_([0-9]+)$} $cell -> fingers] || $fingers < 2 || $fingers % 2} {
    error "$cell: the drive in the name is not an even number of stack fingers"
}

set contact $t(contact_size)
set half_contact [expr {$contact / 2.0}]
set enclosure $t(contact_diffusion_enclosure)
set metal1_end $t(metal1_contact_end)
set pad $t(poly_contact_enclosure)
set pad_half [expr {$t(via_size) / 2.0 + $t(via_metal1_side)}]
set via_along [expr {$t(via_size) / 2.0 + $t(via_end)}]
set metal2_half [expr {$t(metal_width) / 2.0}]

# enable inverter strip: TE, TE_B gate, rail
lassign [draw::walk $t(diffusion_side) {c g c}] x_te x_enable x_enable_rail enable_end
draw::strip_inside $cell "enable inverter" TE rail $t(diffusion_side) $enable_end

# stack strip: the enable gates in pairs around shared rail contacts, then the A gates in pairs
# around shared Z contacts, with the internal node contacted between every pair
set elements c
for {set index 0} {$index < 2 * $fingers} {incr index} {
    lappend elements g c
}
set stack_start [expr {$enable_end + $t(diffusion_space)}]
set lefts [draw::walk $stack_start $elements]
set stack_end [lindex $lefts end]
draw::strip_inside $cell stack node node $stack_start $stack_end
set nodes {}
set rails {}
set outputs {}
set enable_gates {}
set input_gates {}
foreach {x_contact x_gate} [lrange $lefts 0 end-1] {
    set index [expr {[llength $nodes] + [llength $rails] + [llength $outputs]}]
    if {$index % 2 == 0} {
        lappend nodes $x_contact
    } elseif {$index < $fingers} {
        lappend rails $x_contact
    } else {
        lappend outputs $x_contact
    }
    if {$x_gate ne ""} {
        if {[llength $enable_gates] < $fingers} {
            lappend enable_gates $x_gate
        } else {
            lappend input_gates $x_gate
        }
    }
}

# bands, the enable inverter against the same edges as the stack
foreach kind {n p} align {bottom top} {
    lassign [draw::band $kind $size(enable_$kind) $align] enable_bottom($kind) enable_top($kind)
    lassign [draw::band $kind $size(stack_$kind) $align] stack_bottom($kind) stack_top($kind)
    draw::diffusion $kind $t(diffusion_side) $enable_end $enable_bottom($kind) $enable_top($kind)
    draw::diffusion $kind $stack_start $stack_end $stack_bottom($kind) $stack_top($kind)
}

# the node bars, as wide as the contact columns they join, run along the stack bands' outer
# Metal1 edges, over a rail or Z contact that is cut short at the far end of its column
set metal_low(n) [expr {$stack_bottom(n) + $enclosure - $metal1_end}]
set metal_high(n) [expr {$stack_top(n) - $enclosure + $metal1_end}]
set metal_low(p) [expr {$stack_bottom(p) + $enclosure - $metal1_end}]
set metal_high(p) [expr {$stack_top(p) - $enclosure + $metal1_end}]
set bar_low(n) [expr {$metal_low(n) + $contact}]
set bar_high(n) [expr {$metal_high(n) - $contact}]
set bar_low(p) [expr {$metal_low(p) + $contact}]
set bar_high(p) [expr {$metal_high(p) - $contact}]

# gate rows between the bands: TE below, TE_B and A above
set lower_contact [expr {max($stack_top(n) + $t(poly_contact_diffusion_space), $metal_high(n) + $t(metal1_space))}]
set lower_pad_top [expr {$lower_contact + $contact + $pad}]
set upper_contact [expr {$lower_pad_top + $t(gate_space) + $pad}]
set upper_pad_bottom [expr {$upper_contact - $pad}]
set upper_middle [expr {$upper_contact + $half_contact}]

# enable inverter: TE joins both bands, the rail contacts keep to the stack's bands, clear of the rows
foreach kind {n p} {
    set te_metal($kind) [draw::contact $kind $x_te $enable_bottom($kind) $enable_top($kind)]
}
draw::rect m1 $x_te [lindex $te_metal(n) 0] [expr {$x_te + $contact}] [lindex $te_metal(p) 1]
set rail_metal(n) [draw::contact n $x_enable_rail $enable_bottom(n) [expr {min($enable_top(n), $stack_top(n))}]]
set rail_metal(p) [draw::contact p $x_enable_rail [expr {max($enable_bottom(p), $stack_bottom(p))}] $enable_top(p)]
draw::rect m1 $x_enable_rail 0 [expr {$x_enable_rail + $contact}] [lindex $rail_metal(n) 1]
draw::rect m1 $x_enable_rail [lindex $rail_metal(p) 0] [expr {$x_enable_rail + $contact}] $t(bit_pitch)
draw::gate $x_enable $enable_bottom(n) $enable_top(p)

# node contacts over both bands
foreach x $nodes {
    foreach kind {n p} {
        draw::contact $kind $x $stack_bottom($kind) $stack_top($kind)
    }
}

# rails: short at the band's inner end, under the node bars
foreach x $rails {
    draw::contact_span n $x $metal_low(n) [expr {$bar_high(n) - $t(metal1_space)}]
    draw::contact_span p $x [expr {$bar_low(p) + $t(metal1_space)}] $metal_high(p)
    draw::rect m1 $x 0 [expr {$x + $contact}] [expr {$bar_high(n) - $t(metal1_space)}]
    draw::rect m1 $x [expr {$bar_low(p) + $t(metal1_space)}] [expr {$x + $contact}] $t(bit_pitch)
}

# Z: short at the band's outer end, joined through the gap, with its Via1 under the bar
set z_via [expr {$bar_high(p) - $t(metal1_space) - $via_along}]
set z_vias {}
foreach x $outputs {
    draw::contact_span n $x [expr {$bar_low(n) + $t(metal1_space)}] $metal_high(n)
    draw::contact_span p $x $metal_low(p) [expr {$bar_high(p) - $t(metal1_space)}]
    draw::rect m1 $x [expr {$bar_low(n) + $t(metal1_space)}] [expr {$x + $contact}] [expr {$bar_high(p) - $t(metal1_space)}]
    set x_via [expr {$x + $half_contact}]
    draw::via via1 $x_via $z_via v
    lappend z_vias $x_via
}

# node bars: over a rail at the N band's top and the P band's bottom, over Z the other way round
foreach left [lrange $nodes 0 end-1] right [lrange $nodes 1 end] {
    set over_rail [expr {$right < [lindex $outputs 0]}]
    set x2 [expr {$right + $contact}]
    if {$over_rail} {
        draw::rect m1 $left $bar_high(n) $x2 $metal_high(n)
        draw::rect m1 $left $metal_low(p) $x2 $bar_low(p)
    } else {
        draw::rect m1 $left $metal_low(n) $x2 $bar_low(n)
        draw::rect m1 $left $bar_high(p) $x2 $metal_high(p)
    }
}

# enable gates: the N halves bridged over their rail to TE, the P halves to TE_B
foreach {left right} $enable_gates x_rail $rails {
    set x2 [expr {$right + $t(gate_length)}]
    draw::rect poly $left [expr {$stack_bottom(n) - $t(gate_extension)}] [expr {$left + $t(gate_length)}] $lower_pad_top
    draw::rect poly $right [expr {$stack_bottom(n) - $t(gate_extension)}] $x2 $lower_pad_top
    draw::rect poly $left [expr {$lower_contact - $pad}] $x2 $lower_pad_top
    draw::poly_contact $x_rail $lower_contact h
    draw::rect poly $left $upper_pad_bottom [expr {$left + $t(gate_length)}] [expr {$stack_top(p) + $t(gate_extension)}]
    draw::rect poly $right $upper_pad_bottom $x2 [expr {$stack_top(p) + $t(gate_extension)}]
    draw::rect poly $left $upper_pad_bottom $x2 [expr {$upper_contact + $contact + $pad}]
    draw::poly_contact $x_rail $upper_contact h
}
set x_last_rail [lindex $rails end]
draw::rect m1 $x_te $lower_contact [expr {$x_last_rail + $contact + $metal1_end}] [expr {$lower_contact + $contact}]

# TE_B: the enable gate's contact clear of the TE column, the via stack on the Metal3 track
set x_upper_contact [expr {$x_te + $contact + $t(metal1_space)}]
draw::poly_contact $x_upper_contact $upper_contact v
draw::rect m1 $x_upper_contact [expr {$upper_contact - $metal1_end}] [expr {$x_last_rail + $contact + $metal1_end}] \
    [expr {$upper_contact + $contact + $metal1_end}]
set x_enable_track $t(metal3_track_te_b)
draw::via via1 $x_enable_track $upper_middle h
draw::via via2 $x_enable_track $upper_middle h
draw::rect m2 [expr {$x_enable_track - $metal2_half}] [expr {$upper_middle - $t(pin_length) / 2.0}] \
    [expr {$x_enable_track + $metal2_half}] [expr {$upper_middle + $t(pin_length) / 2.0}]

# A: each pair bridged under its Z column in the upper row, the contact on the left gate
# hanging toward the node, and a Via1 down to the data track
set a_vias {}
foreach {left right} $input_gates x_z $outputs {
    draw::gate $left $stack_bottom(n) $stack_top(p)
    draw::gate $right $stack_bottom(n) $stack_top(p)
    draw::rect poly $left $upper_pad_bottom [expr {$right + $t(gate_length)}] [expr {$upper_contact + $contact + $pad}]
    set x_contact [expr {$left + $t(gate_length) - $pad - $contact}]
    draw::poly_contact $x_contact $upper_contact v
    set x_via [expr {$x_z - $t(metal1_space) - $pad_half}]
    draw::via via1 $x_via $upper_middle v
    draw::rect m1 [expr {$x_via - $pad_half}] [expr {$upper_middle + $via_along - $t(metal1_pad_length)}] \
        [expr {$x_via + $pad_half}] [expr {$upper_middle + $via_along}]
    draw::rect m2 [expr {$x_via - $metal2_half}] [expr {$t(metal2_track_a) - $metal2_half}] \
        [expr {$x_via + $metal2_half}] $upper_middle
    lappend a_vias $x_via
}

# pins
set z_right [expr {[lindex $z_vias end] + $metal2_half}]
set z_left [expr {min([lindex $z_vias 0] - $metal2_half, $z_right - $t(pin_length))}]
draw::side_clear $cell "Z pin" m2 $z_left $z_right
draw::metal2_pin Z $t(metal2_track_z) $z_left $z_right output
set a_right [expr {[lindex $a_vias end] + $metal2_half}]
set a_left [expr {min([lindex $a_vias 0] - $metal2_half, $a_right - $t(pin_length))}]
draw::side_clear $cell "A pin" m2 $a_left $a_right
draw::metal2_pin A $t(metal2_track_a) $a_left $a_right input
draw::metal3_pin TE_B $x_enable_track input
draw::rail_pins $width
