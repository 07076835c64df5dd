set width $t(cell_width_ns_tinv_1)
draw::boundary $width
draw::rails $width

set contact $t(contact_size)
set half_contact [expr {$contact / 2.0}]
set pad_half [expr {$t(via_size) / 2.0 + $t(via_metal1_side)}]
set via_along [expr {$t(via_size) / 2.0 + $t(via_end)}]

# the A contact hangs right of its gate with its Via1 below it, and Z keeps metal1_space from that via
set a_room [expr {$t(poly_contact_enclosure) + $half_contact + $pad_half + $t(metal1_space) \
    - $t(gate_length) - $t(contact_gate_space)}]

# columns: TE, TE_B gate, rail shared by both inverters, stack gates (enable, A), Z
lassign [draw::walk $t(diffusion_side) [list c g c g g $a_room c]] \
    x_te x_enable x_rail x_stack_enable x_a x_z strip_end
set x_split $x_rail
draw::strip_inside $cell "enable inverter and stack" TE Z $t(diffusion_side) $strip_end

# the enable inverter is narrower than the stack, so each band has a step at the rail contact
foreach kind {n p} align {bottom top} {
    lassign [draw::band $kind $size(enable_$kind) $align] enable_bottom($kind) enable_top($kind)
    lassign [draw::band $kind $size(stack_$kind) $align] stack_bottom($kind) stack_top($kind)
    draw::diffusion $kind $t(diffusion_side) $x_split $enable_bottom($kind) $enable_top($kind)
    draw::diffusion $kind $x_split $strip_end $stack_bottom($kind) $stack_top($kind)
    set te_metal($kind) [draw::contact $kind $x_te $enable_bottom($kind) $enable_top($kind)]
    set rail_metal($kind) [draw::contact $kind $x_rail \
        [expr {max($enable_bottom($kind), $stack_bottom($kind))}] \
        [expr {min($enable_top($kind), $stack_top($kind))}]]
    set z_metal($kind) [draw::contact $kind $x_z $stack_bottom($kind) $stack_top($kind)]
}

# rails
draw::rect m1 $x_rail 0 [expr {$x_rail + $contact}] [lindex $rail_metal(n) 1]
draw::rect m1 $x_rail [lindex $rail_metal(p) 0] [expr {$x_rail + $contact}] $t(bit_pitch)

# TE and Z columns join both bands
draw::rect m1 $x_te [lindex $te_metal(n) 0] [expr {$x_te + $contact}] [lindex $te_metal(p) 1]
draw::rect m1 $x_z [lindex $z_metal(n) 0] [expr {$x_z + $contact}] [lindex $z_metal(p) 1]

# lower row: TE to the stack's lower gate, whose pad hangs toward the rail column
set lower_contact [expr {$stack_top(n) + $t(poly_contact_diffusion_space)}]
set stack_right [expr {$x_stack_enable + $t(gate_length)}]
set lower_pad_left [expr {$stack_right - $contact - 2 * $t(poly_contact_enclosure)}]
set x_lower_contact [expr {$lower_pad_left + $t(poly_contact_enclosure)}]
draw::poly_contact $x_lower_contact $lower_contact v
draw::rect m1 $x_te $lower_contact [expr {$x_lower_contact + $contact}] [expr {$lower_contact + $contact}]

# upper row: a poly bridge joins the TE_B gate and the stack's upper gate
set gate_bottom [expr {$stack_bottom(n) - $t(gate_extension)}]
set gate_top [expr {$stack_top(p) + $t(gate_extension)}]
set lower_pad_top [expr {$lower_contact + $contact + $t(poly_contact_enclosure)}]
set bridge_bottom [expr {$lower_pad_top + $t(gate_space)}]
set upper_contact [expr {$bridge_bottom + $t(poly_contact_enclosure)}]
set bridge_top [expr {$upper_contact + $contact + $t(poly_contact_enclosure)}]
draw::gate $x_enable $stack_bottom(n) $stack_top(p)
draw::rect poly $x_stack_enable $gate_bottom $stack_right $lower_pad_top
draw::rect poly $x_enable $bridge_bottom $stack_right $bridge_top
draw::rect poly $x_stack_enable $bridge_bottom $stack_right $gate_top
draw::gate $x_a $stack_bottom(n) $stack_top(p)

# TE_B up to its Metal3 track, the via stack clear of the TE column
set x_upper_contact [expr {$x_te + $contact + $t(metal1_space)}]
draw::poly_contact $x_upper_contact $upper_contact v
set y_enable_via [expr {$upper_contact + $half_contact}]
set x_enable_track $t(metal3_track_te_b)
draw::via via1 $x_enable_track $y_enable_via h
draw::via via2 $x_enable_track $y_enable_via h
draw::rect m1 $x_upper_contact [expr {$upper_contact - $t(metal1_contact_end)}] \
    [expr {$x_enable_track + $via_along}] [expr {$upper_contact + $contact + $t(metal1_contact_end)}]
set metal2_half [expr {$t(metal_width) / 2.0}]
draw::rect m2 [expr {$x_enable_track - $metal2_half}] [expr {$y_enable_via - $t(pin_length) / 2.0}] \
    [expr {$x_enable_track + $metal2_half}] [expr {$y_enable_via + $t(pin_length) / 2.0}]

# A: contact right of its gate, Via1 down to the data track
set x_a_contact [expr {$x_a + $t(poly_contact_enclosure)}]
draw::poly_contact $x_a_contact $lower_contact v
set x_a_via [expr {$x_a_contact + $half_contact}]
draw::via via1 $x_a_via $t(metal2_track_a) v
draw::rect m1 $x_a_contact $t(metal2_track_a) [expr {$x_a_contact + $contact}] $lower_contact
set a_right [expr {$x_a_via + $via_along}]
draw::metal2_pin Z $t(metal2_track_z) [expr {$x_z + $half_contact + $via_along - $t(pin_length)}] \
    [expr {$x_z + $half_contact + $via_along}] output
foreach {layer left right} [draw::via via1 [expr {$x_z + $half_contact}] $t(metal2_track_z) h] {
    draw::side_clear $cell "Z via" $layer $left $right
}
draw::metal2_pin A $t(metal2_track_a) [expr {$a_right - $t(pin_length)}] $a_right input
draw::metal3_pin TE_B $x_enable_track input
draw::rail_pins $width
