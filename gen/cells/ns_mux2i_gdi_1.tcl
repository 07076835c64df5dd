set width $t(cell_width_ns_mux2i_gdi_1)
draw::boundary $width
draw::rails $width

# columns: A, S, node on the GDI strip, then VSS or VDD, node, Y on the inverter strip
lassign [draw::walk $t(diffusion_side) {c g c}] x_data x_select x_node gdi_end
lassign [draw::walk [expr {$gdi_end + $t(diffusion_space)}] {c g c}] x_rail x_restore x_output
set inverter_end [expr {$width - $t(diffusion_side)}]
set x_output [expr {$inverter_end - $t(contact_diffusion_enclosure) - $t(contact_size)}]
set half_contact [expr {$t(contact_size) / 2.0}]

# devices, both strips in both bands
foreach kind {n p} {
    lassign [draw::band $kind $size(pass_$kind)] gdi_bottom($kind) gdi_top($kind)
    lassign [draw::band $kind $size(inverter_$kind)] inverter_bottom($kind) inverter_top($kind)
    draw::diffusion $kind $t(diffusion_side) $gdi_end $gdi_bottom($kind) $gdi_top($kind)
    draw::diffusion $kind [expr {$x_rail - $t(contact_diffusion_enclosure)}] $inverter_end $inverter_bottom($kind) $inverter_top($kind)
    set data_metal($kind) [draw::contact $kind $x_data $gdi_bottom($kind) $gdi_top($kind)]
    set node_metal($kind) [draw::contact $kind $x_node $gdi_bottom($kind) $gdi_top($kind)]
    set rail_metal($kind) [draw::contact $kind $x_rail $inverter_bottom($kind) $inverter_top($kind)]
    set output_metal($kind) [draw::contact $kind $x_output $inverter_bottom($kind) $inverter_top($kind)]
}
draw::gate $x_select $gdi_bottom(n) $gdi_top(p)
draw::gate $x_restore $inverter_bottom(n) $inverter_top(p)

# rails
draw::rect m1 $x_rail 0 [expr {$x_rail + $t(contact_size)}] [lindex $rail_metal(n) 1]
draw::rect m1 $x_rail [lindex $rail_metal(p) 0] [expr {$x_rail + $t(contact_size)}] $t(bit_pitch)

# gate contacts sit midway between the bands
set y_middle [expr {($t(ndiff_top) + $t(pdiff_bottom)) / 2.0}]
set y_contact [expr {$y_middle - $half_contact}]

# node to the restoring inverter's gate
set x_restore_contact [expr {$x_restore + $t(gate_length) / 2.0 - $half_contact}]
draw::poly_contact $x_restore_contact $y_contact h
draw::rect m1 $x_node [lindex $node_metal(n) 0] [expr {$x_node + $t(contact_size)}] [lindex $node_metal(p) 1]
draw::rect m1 $x_node $y_contact $x_restore_contact [expr {$y_contact + $t(contact_size)}]

# select up to its Metal3 track on a Metal1 pad clear of the node column;
# magic cannot stack Via1 on a poly contact, so the via sits at the pad's far end
set select_right [expr {$x_node - $t(metal1_space)}]
set select_left [expr {$select_right - $t(metal1_pad_length)}]
set pad_half [expr {$t(via_size) / 2.0 + $t(via_metal1_side)}]
draw::rect m1 $select_left [expr {$y_middle - $pad_half}] $select_right [expr {$y_middle + $pad_half}]
draw::poly_contact [expr {$select_right - $t(metal1_contact_end) - $t(contact_size)}] $y_contact h
set x_select_via [expr {$select_left + $pad_half}]
draw::via via1 $x_select_via $y_middle v
draw::via via2 $t(metal3_track_s) $y_middle v
draw::rect m2 [expr {$x_select_via - $t(via_size) / 2.0}] [expr {$y_middle - $t(pin_length) / 2.0}] \
    [expr {$t(metal3_track_s) + $t(via_size) / 2.0}] [expr {$y_middle + $t(pin_length) / 2.0}]

# data pins over the data contacts
set x_data_via [expr {$x_data + $half_contact}]
draw::via via1 $x_data_via $t(metal2_track_a1) v
draw::via via1 $x_data_via $t(metal2_track_a0) v
set data_left [expr {$x_data_via - $t(via_size) / 2.0}]
set data_right [expr {$data_left + $t(pin_length)}]

# output column joins both bands
set x_output_via [expr {$x_output + $half_contact}]
draw::rect m1 $x_output [lindex $output_metal(n) 0] [expr {$x_output + $t(contact_size)}] [lindex $output_metal(p) 1]
draw::via via1 $x_output_via $t(metal2_track_out) v
set output_right [expr {$x_output_via + $t(via_size) / 2.0}]

draw::metal2_pin Y $t(metal2_track_out) [expr {$output_right - $t(pin_length)}] $output_right output
draw::metal2_pin A0 $t(metal2_track_a0) $data_left $data_right input
draw::metal2_pin A1 $t(metal2_track_a1) $data_left $data_right input
draw::metal3_pin S $t(metal3_track_s) input
draw::rail_pins $width
