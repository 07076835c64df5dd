set width $t(cell_width_ns_mux2_tg_1)
draw::boundary $width
draw::rails $width

set contact $t(contact_size)
set half_contact [expr {$contact / 2.0}]
set enclosure $t(contact_diffusion_enclosure)
set via_half [expr {$t(via_size) / 2.0}]
set via_side [expr {$via_half + $t(via_metal1_side)}]
set via_along [expr {$via_half + $t(via_end)}]
set metal2_half [expr {$t(metal_width) / 2.0}]

# the select via stack sits on its Metal3 track left of SB, which keeps metal1_space from its pad
set x_select_track $t(metal3_track_s)
set x_first_contact [expr {$t(diffusion_side) + $enclosure}]
set select_room [expr {max(0.0, $x_select_track + $via_side + $t(metal1_space) \
    - ($x_first_contact + $contact + $t(gate_length) + 2 * $t(contact_gate_space)))}]

# strips: select inverter, the two transmission gates, then the two output stages
set x $t(diffusion_side)
foreach {strip elements} [list select [list c g $select_room c] pass {c g c g c} first {c g c} second {c g c}] {
    set columns($strip) [draw::walk $x $elements]
    set start($strip) $x
    set end($strip) [lindex $columns($strip) end]
    set x [expr {$end($strip) + $t(diffusion_space)}]
}
lassign $columns(select) x_select_rail x_select_gate x_sb
lassign $columns(pass) x_left x_gate_s x_node x_gate_sb x_right
lassign $columns(first) x_first_rail x_gate_node x_mb
lassign $columns(second) x_second_rail x_gate_mb x_output
draw::strip_inside $cell "select inverter" rail SB $start(select) $end(select)
draw::strip_inside $cell "output stage" rail X $start(second) $end(second)

# every P band sits on pdiff_bottom, so the space above the transmission gates carries SB
foreach {strip prefix} {select select pass pass first stage1 second stage2} {
    foreach kind {n p} {
        lassign [draw::band $kind $size(${prefix}_$kind)] bottom($strip,$kind) top($strip,$kind)
        draw::diffusion $kind $start($strip) $end($strip) $bottom($strip,$kind) $top($strip,$kind)
    }
}
foreach {strip xs} [list select [list $x_select_rail $x_sb] pass [list $x_left $x_node $x_right] \
        first [list $x_first_rail $x_mb] second [list $x_second_rail $x_output]] {
    foreach column_x $xs {
        foreach kind {n p} {
            set metal($column_x,$kind) [draw::contact $kind $column_x $bottom($strip,$kind) $top($strip,$kind)]
        }
    }
}
foreach {strip x_gate} [list select $x_select_gate pass $x_gate_s pass $x_gate_sb first $x_gate_node second $x_gate_mb] {
    draw::gate $x_gate $bottom($strip,n) $top($strip,p)
}

# rails
foreach column_x [list $x_select_rail $x_first_rail $x_second_rail] {
    draw::rect m1 $column_x 0 [expr {$column_x + $contact}] [lindex $metal($column_x,n) 1]
    draw::rect m1 $column_x [lindex $metal($column_x,p) 0] [expr {$column_x + $contact}] $t(bit_pitch)
}

# node, mb and X columns join both bands
foreach column_x [list $x_node $x_mb $x_output] {
    draw::rect m1 $column_x [lindex $metal($column_x,n) 0] [expr {$column_x + $contact}] [lindex $metal($column_x,p) 1]
}

# data crossing: A1 enters on the left below and rises at the right column, while A0 enters
# above and falls one column further right, so the two Metal2 paths never meet
set x_left_via [expr {$x_left + $half_contact}]
set x_right_via [expr {$x_right + $half_contact}]
set x_fall [expr {$x_first_rail + $half_contact}]
set y_rise [expr {$t(metal2_track_a0) - $t(metal2_track_pitch)}]
set y_fall [expr {$t(metal2_track_a1) + $t(metal2_track_pitch)}]
draw::via via1 $x_left_via $t(metal2_track_a1) v
draw::via via1 $x_left_via $t(metal2_track_a0) v
draw::via via1 $x_right_via $y_rise h
draw::rect m2 [expr {$x_right_via - $metal2_half}] [expr {$t(metal2_track_a1) - $metal2_half}] \
    [expr {$x_right_via + $metal2_half}] [expr {$y_rise + $metal2_half}]
draw::via via1 $x_fall $y_fall h
draw::rect m2 [expr {$x_fall - $metal2_half}] [expr {$y_fall - $metal2_half}] \
    [expr {$x_fall + $metal2_half}] [expr {$t(metal2_track_a0) + $metal2_half}]
draw::rect m1 $x_right [lindex $metal($x_right,n) 1] [expr {$x_right + $contact}] [expr {$y_fall + $via_side}]
draw::rect m1 $x_right [expr {$y_fall - $via_side}] $x_fall [expr {$y_fall + $via_side}]
draw::rect m1 $x_right [expr {$y_rise - $via_side}] [expr {$x_right + $contact}] [lindex $metal($x_right,p) 1]

# node to the first stage, in the gap between the data vias of the right column
set y_row [expr {($y_rise + $y_fall) / 2.0}]
set y_row_contact [expr {$y_row - $half_contact}]
set x_node_contact [expr {$x_mb - $t(metal1_space) - $contact}]
draw::poly_contact $x_node_contact $y_row_contact v
draw::rect m1 $x_node $y_row_contact [expr {$x_node_contact + $contact}] [expr {$y_row_contact + $contact}]

# mb to the second stage, the contact clear of the output via
set x_mb_contact [expr {$x_output + $half_contact - $via_side - $t(metal1_space) - $contact}]
draw::poly_contact $x_mb_contact $y_row_contact v
draw::rect m1 $x_mb $y_row_contact [expr {$x_mb_contact + $contact}] [expr {$y_row_contact + $contact}]

# S: contacts on both S gates, hanging left, joined by Metal2 over the SB column;
# the via stack from the Metal3 track lands below the select gate's contact
set y_select_bar [expr {$y_row_contact - $t(metal1_contact_end) - $via_along}]
set x_gate_s_contact [expr {$x_node - $t(metal1_space) - $contact}]
set x_select_contact [expr {$x_sb - $t(metal1_space) - $contact}]
draw::poly_contact $x_gate_s_contact $y_row_contact v
draw::poly_contact $x_select_contact $y_row_contact v
draw::via via1 $x_select_track $y_select_bar v
draw::via via2 $x_select_track $y_select_bar v
draw::via via1 $x_left_via $y_select_bar v
draw::rect m2 [expr {$x_select_track - $metal2_half}] [expr {$y_select_bar - $metal2_half}] \
    [expr {$x_left_via + $metal2_half}] [expr {$y_select_bar + $metal2_half}]
foreach {x_via x_pc} [list $x_select_track $x_select_contact $x_left_via $x_gate_s_contact] {
    draw::rect m1 [expr {min($x_via - $via_side, $x_pc)}] [expr {$y_select_bar - $via_along}] \
        [expr {max($x_via + $via_side, $x_pc + $contact)}] [expr {$y_row_contact + $contact + $t(metal1_contact_end)}]
}

# SB: above the transmission gates' P band, from the SB column to the SB gate's contact
set sb_floor [expr {max([lindex $metal($x_left,p) 1], [lindex $metal($x_node,p) 1])}]
set y_sb [expr {max($sb_floor, $t(metal2_track_a0) + $via_along) + $t(metal1_space)}]
set x_gate_sb_contact [expr {$x_gate_sb + $t(gate_length) / 2.0 - $half_contact}]
draw::rect poly $x_gate_sb $top(pass,p) [expr {$x_gate_sb + $t(gate_length)}] [expr {$y_sb + $contact}]
draw::poly_contact $x_gate_sb_contact $y_sb h
draw::rect m1 $x_sb [lindex $metal($x_sb,n) 0] [expr {$x_sb + $contact}] [expr {$y_sb + $contact}]
draw::rect m1 $x_sb $y_sb [expr {$x_gate_sb_contact + $contact}] [expr {$y_sb + $contact}]

# output on its track, A0 and A1 along their tracks to the crossing
set x_output_via [expr {$x_output + $half_contact}]
foreach {layer left right} [draw::via via1 $x_output_via $t(metal2_track_out) v] {
    draw::side_clear $cell "X via" $layer $left $right
}
set output_right [expr {$x_output_via + $metal2_half}]
draw::metal2_pin X $t(metal2_track_out) [expr {$output_right - $t(pin_length)}] $output_right output
draw::metal2_pin A0 $t(metal2_track_a0) [expr {$x_left_via - $metal2_half}] [expr {$x_fall + $metal2_half}] input
draw::metal2_pin A1 $t(metal2_track_a1) [expr {$x_left_via - $metal2_half}] [expr {$x_right_via + $metal2_half}] input
draw::metal3_pin S $x_select_track input
draw::rail_pins $width
