set width $t(cell_width_ns_tbuf_2)
draw::boundary $width
draw::rails $width

set pitch $t(bit_pitch)
set contact $t(contact_size)
set half_contact [expr {$contact / 2.0}]
set enclosure $t(contact_diffusion_enclosure)
set metal1_end $t(metal1_contact_end)
set pad $t(poly_contact_enclosure)
set space $t(metal1_space)
set gate $t(gate_length)
set via_along [expr {$t(via_size) / 2.0 + $t(via_end)}]
set via_across [expr {$t(via_size) / 2.0 + $t(via_metal1_side)}]
set metal2_half [expr {$t(metal_width) / 2.0}]
set x_enable_track $t(metal3_track_te_b)

# a_n and TE_B take the tracks either side of the free one, stack_p the one below Z
set track_free $t(metal2_track_free)
set track_a_n [expr {$track_free - $t(metal2_track_pitch)}]
set track_te_b [expr {$track_free + $t(metal2_track_pitch)}]
set track_stack_p [expr {$t(metal2_track_z) - $t(metal2_track_pitch)}]

# the inverters sit against the top of the N band, so that the A gate contact fits below them
foreach {name kind align} {input n top input p top enable n top enable p top stack n bottom stack p top} {
    lassign [draw::band $kind $size(${name}_$kind) $align] bottom($name,$kind) top($name,$kind)
}

# gate contact rows between the bands
set lower_contact [expr {$top(stack,n) + $t(poly_contact_diffusion_space)}]
set upper_top [expr {min($bottom(input,p), $bottom(enable,p), $bottom(stack,p)) - $t(poly_contact_diffusion_space)}]
set upper_contact [expr {$upper_top - $contact}]

# inverter strip of a_n, A gate, shared rail, TE_B gate and te columns, with the te column
# widened off to keep metal1_space from the TE_B via stack on the Metal3 track
lassign [draw::walk $t(diffusion_side) {c g c g c}] x_a_n x_a x_inverter_rail x_enable x_te
set te_room [expr {max(0.0, $x_enable_track + $via_along + $space - $x_te)}]
lassign [draw::walk $t(diffusion_side) [list c g c g $te_room c]] \
    x_a_n x_a x_inverter_rail x_enable x_te inverter_end
draw::strip_inside $cell "inverter" a_n te $t(diffusion_side) $inverter_end

# stack strip, the enable pair either side of the rail contact and the data pair either side of Z
set stack_start [expr {$inverter_end + $t(diffusion_space)}]
lassign [draw::walk $stack_start {c g c g c g c g c}] \
    x_mid_left x_enable_left x_stack_rail x_enable_right x_mid_centre x_data_left x_z x_data_right x_mid_right stack_end
draw::strip_inside $cell "stack" stack_n stack_n $stack_start $stack_end

foreach kind {n p} {
    draw::diffusion $kind $t(diffusion_side) $x_inverter_rail $bottom(input,$kind) $top(input,$kind)
    draw::diffusion $kind $x_inverter_rail $inverter_end $bottom(enable,$kind) $top(enable,$kind)
    draw::diffusion $kind $stack_start $stack_end $bottom(stack,$kind) $top(stack,$kind)
    set shared_bottom($kind) [expr {max($bottom(input,$kind), $bottom(enable,$kind))}]
    set shared_top($kind) [expr {min($top(input,$kind), $top(enable,$kind))}]
}

# Metal1 jumpers inside the bands join the three stack_n contacts and the left two stack_p
# contacts, so the rail and Z contacts that they pass are shortened at the far end
set jumper_top_n [expr {$lower_contact - $space}]
set jumper_bottom_n [expr {$bottom(stack,n) + $enclosure - $metal1_end}]
set jumper_bottom_p [expr {$bottom(stack,p) + $enclosure - $metal1_end}]
set shortened [expr {$space + $metal1_end - $enclosure}]

# A gate contact below the input inverter, its Via1 on the A track under the a_n column
set a_contact [expr {$bottom(input,n) - $t(poly_contact_diffusion_space) - $contact}]
set x_a_contact [expr {$x_a + $gate - $contact - $pad}]
set x_a_via [expr {$x_a_contact + $contact - $via_along}]
set a_via_top [expr {$t(metal2_track_a) + $via_across}]

# inverter contacts
set a_n_metal(n) [draw::contact n $x_a_n [expr {max($bottom(input,n), $a_via_top + $shortened)}] $top(input,n)]
set a_n_metal(p) [draw::contact p $x_a_n $bottom(input,p) $top(input,p)]
set te_metal(n) [draw::contact n $x_te $bottom(enable,n) $top(enable,n)]
set te_metal(p) [draw::contact p $x_te $bottom(enable,p) $top(enable,p)]
set inverter_rail(n) [draw::contact n $x_inverter_rail $shared_bottom(n) $shared_top(n)]
set inverter_rail(p) [draw::contact p $x_inverter_rail \
    [expr {max($shared_bottom(p), $track_te_b + $via_across + $shortened)}] $shared_top(p)]

# stack contacts
set jumper_bottom_top_n [expr {$jumper_top_n - $t(metal1_width)}]
set mid_left(n) [draw::contact n $x_mid_left $bottom(stack,n) [expr {$jumper_top_n - $metal1_end + $enclosure}]]
set mid_left(p) [draw::contact p $x_mid_left $bottom(stack,p) $top(stack,p)]
set stack_rail(n) [draw::contact n $x_stack_rail $bottom(stack,n) [expr {$jumper_bottom_top_n - $shortened}]]
set stack_rail(p) [draw::contact p $x_stack_rail [expr {$jumper_bottom_p + $t(metal1_width) + $shortened}] $top(stack,p)]
set mid_centre(n) [draw::contact n $x_mid_centre $bottom(stack,n) $top(stack,n)]
set mid_centre(p) [draw::contact p $x_mid_centre $bottom(stack,p) $top(stack,p)]
set z_metal(n) [draw::contact n $x_z [expr {$jumper_bottom_n + $t(metal1_width) + $shortened}] $top(stack,n)]
set z_metal(p) [draw::contact p $x_z $bottom(stack,p) $top(stack,p)]
set a_n_via_bottom [expr {$track_a_n - $via_across}]
set mid_right(n) [draw::contact n $x_mid_right $bottom(stack,n) [expr {$a_n_via_bottom - $shortened}]]
set mid_right(p) [draw::contact p $x_mid_right $bottom(stack,p) $top(stack,p)]

# rails
foreach x [list $x_inverter_rail $x_stack_rail] name {inverter_rail stack_rail} {
    draw::rect m1 $x 0 [expr {$x + $contact}] [lindex [set ${name}(n)] 1]
    draw::rect m1 $x [lindex [set ${name}(p)] 0] [expr {$x + $contact}] $pitch
}

# a_n, te and Z columns join both bands
draw::rect m1 $x_a_n [lindex $a_n_metal(n) 0] [expr {$x_a_n + $contact}] [lindex $a_n_metal(p) 1]
draw::rect m1 $x_te [lindex $te_metal(n) 0] [expr {$x_te + $contact}] [lindex $te_metal(p) 1]
draw::rect m1 $x_z [lindex $z_metal(n) 0] [expr {$x_z + $contact}] [lindex $z_metal(p) 1]

# stack_n over the stack rail and under Z, stack_p under the stack rail
draw::rect m1 $x_mid_left $jumper_bottom_top_n [expr {$x_mid_centre + $contact}] $jumper_top_n
draw::rect m1 $x_mid_centre $jumper_bottom_n [expr {$x_mid_right + $contact}] [expr {$jumper_bottom_n + $t(metal1_width)}]
draw::rect m1 $x_mid_left $jumper_bottom_p [expr {$x_mid_centre + $contact}] [expr {$jumper_bottom_p + $t(metal1_width)}]

# gates: the inverters' full height, the data pair full height and bridged under Z, the
# enable pair split into te below and TE_B above, each half bridged over the stack rail
draw::rect poly $x_a [expr {$a_contact - $pad}] [expr {$x_a + $gate}] [expr {$top(input,p) + $t(gate_extension)}]
draw::poly_contact $x_a_contact $a_contact v
draw::gate $x_enable $bottom(enable,n) $top(enable,p)
draw::gate $x_data_left $bottom(stack,n) $top(stack,p)
draw::gate $x_data_right $bottom(stack,n) $top(stack,p)
set lower_pad_top [expr {$lower_contact + $contact + $pad}]
set upper_pad_bottom [expr {$upper_contact - $pad}]
foreach x [list $x_enable_left $x_enable_right] {
    draw::rect poly $x [expr {$bottom(stack,n) - $t(gate_extension)}] [expr {$x + $gate}] $lower_pad_top
    draw::rect poly $x $upper_pad_bottom [expr {$x + $gate}] [expr {$top(stack,p) + $t(gate_extension)}]
}

# TE_B: gate contact under its Metal3 track, bridged to the enable pair's upper halves
set x_enable_contact [expr {$x_enable_track - $half_contact}]
if {$x_enable_contact + $contact + $pad < $x_enable - 1e-9 || $x_enable_contact - $pad > $x_enable + $gate + 1e-9} {
    error [format "%s: the TE_B contact at %.3f on metal3_track_te_b misses the TE_B gate at %.3f" $cell $x_enable_contact $x_enable]
}
if {$x_enable_contact - $pad < $x_a + $gate + $t(gate_space) - 1e-9} {
    error [format "%s: the TE_B contact pad at %.3f comes within gate_space of the A gate at %.3f" $cell [expr {$x_enable_contact - $pad}] $x_a]
}
draw::poly_contact $x_enable_contact $upper_contact h
draw::rect poly [expr {$x_enable_contact - $pad}] $upper_pad_bottom [expr {$x_enable_right + $gate}] [expr {$upper_top + $pad}]

# te: the lower halves' contact hangs left over stack_n, reached along the lower row
set x_te_contact [expr {$x_enable_left + $gate - $contact - $pad}]
draw::poly_contact $x_te_contact $lower_contact h
draw::rect poly [expr {$x_te_contact - $pad}] [expr {$lower_contact - $pad}] [expr {$x_enable_right + $gate}] $lower_pad_top
draw::rect m1 $x_te $lower_contact [expr {$x_te_contact + $contact + $metal1_end}] [expr {$lower_contact + $contact}]

# a_n: the data pair's contact hangs right of it, clear of the Z column
set x_a_n_contact [expr {$x_data_right + $pad}]
if {$x_a_n_contact < $x_z + $contact + $space - 1e-9} {
    error [format "%s: the a_n gate contact at %.3f comes within metal1_space of the Z column at %.3f" $cell $x_a_n_contact $x_z]
}
draw::poly_contact $x_a_n_contact $lower_contact v
draw::rect poly $x_data_left [expr {$lower_contact - $pad}] [expr {$x_a_n_contact + $contact + $pad}] $lower_pad_top

# Z and A pins, Z first as the .subckt line orders the ports
# Both pins run along their tracks to half metal_space from a side. a_n above A and stack_p below Z
# leave no room for a via's Metal2 on a short pin, and a power stripe's pads close off the other
# side, so the router needs columns of each pin clear of the stripe.
set side [expr {$t(metal_space) / 2.0}]
set x_z_via [expr {$x_z + $half_contact}]
set z_right [expr {$x_z_via + $via_along}]
draw::side_clear $cell "Z pin" m2 $side $z_right
draw::metal2_pin Z $t(metal2_track_z) $side $z_right output
draw::via via1 $x_z_via $t(metal2_track_z) h

foreach {layer left right} [draw::via via1 $x_a_via $t(metal2_track_a) h] {
    draw::side_clear $cell "A via" $layer $left $right
}
set a_left [expr {$x_a_via - $via_along}]
draw::side_clear $cell "A pin" m2 $a_left [expr {$width - $side}]
draw::metal2_pin A $t(metal2_track_a) $a_left [expr {$width - $side}] input
draw::rect m1 $a_left [expr {$a_contact - $metal1_end}] [expr {$x_a_contact + $contact}] $a_via_top

# a_n from its column along its track to the data pair's contact
foreach {layer left right} [draw::via via1 [expr {$x_a_n + $half_contact}] $track_a_n h] {
    draw::side_clear $cell "a_n via" $layer $left $right
}
set x_a_n_via [expr {$x_z + $contact + $space + $via_along}]
foreach {layer left right} [draw::via via1 $x_a_n_via $track_a_n h] {
    draw::side_clear $cell "a_n gate via" $layer $left $right
}
draw::rect m2 [expr {$x_a_n + $half_contact - $via_along}] [expr {$track_a_n - $metal2_half}] \
    [expr {$x_a_n_via + $via_along}] [expr {$track_a_n + $metal2_half}]

# TE_B down from its Metal3 track to the gate contact, its Metal1 and Metal2 long enough for M1.d and M2.d
draw::via via1 $x_enable_track $track_te_b h
draw::via via2 $x_enable_track $track_te_b h
draw::rect m1 [expr {$x_enable_track + $via_along - $t(metal1_pad_length)}] [expr {$track_te_b - $via_across}] \
    [expr {$x_enable_track + $via_along}] [expr {$track_te_b + $via_across}]
draw::rect m2 [expr {$x_enable_track - $t(pin_length) / 2.0}] [expr {$track_te_b - $metal2_half}] \
    [expr {$x_enable_track + $t(pin_length) / 2.0}] [expr {$track_te_b + $metal2_half}]
draw::metal3_pin TE_B $x_enable_track input

# stack_p under Z
draw::via via1 [expr {$x_mid_centre + $half_contact}] $track_stack_p h
foreach {layer left right} [draw::via via1 [expr {$x_mid_right + $half_contact}] $track_stack_p h] {
    draw::side_clear $cell "stack_p via" $layer $left $right
}
draw::rect m2 [expr {$x_mid_centre + $half_contact - $via_along}] [expr {$track_stack_p - $metal2_half}] \
    [expr {$x_mid_right + $half_contact + $via_along}] [expr {$track_stack_p + $metal2_half}]

# free track, checked once every Metal2 is drawn
draw::free_track $cell metal2_track_free
draw::rail_pins $width
