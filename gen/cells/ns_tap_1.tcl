set width $t(cell_width_ns_tap_1)
draw::boundary $width
draw::rails $width

set pitch $t(bit_pitch)
set half_strap [expr {$t(metal4_strap_width) / 2.0}]
set via_along [expr {$t(via_size) / 2.0 + $t(via_end)}]
set via_side [expr {$t(via_size) / 2.0 + $t(via_metal1_side)}]
set metal2_half [expr {$t(metal_width) / 2.0}]

# a block's power grid may drop its own via stack on either rail right here, so each strap's
# stack stands off its rail until its pads and cuts keep their spaces from the grid's
set offset [template::tap_stack_offset $t(power_grid_pad_reach) $t(power_grid_metal3_reach) \
    $t(power_grid_cut_reach) $t(metal_space) $t(cut_space) $t(via_size) $t(via_end) $t(grid)]

foreach {net x y inward} [list VDD $t(metal4_strap_vdd) [expr {$pitch - $offset}] -1 \
        VSS $t(metal4_strap_vss) $offset 1] {
    set rail_y [expr {$inward > 0 ? 0 : $pitch}]
    foreach via {via1 via2 via3} {
        draw::via $via $x $y v
    }

    # Metal1 from the rail to the stack
    set far [expr {$y + $inward * $via_along}]
    draw::rect m1 [expr {$x - $via_side}] [expr {min($rail_y, $far)}] [expr {$x + $via_side}] [expr {max($rail_y, $far)}]

    # Metal2 and Metal3 pads long enough for M2.d and M3.d, running away from the rail
    set near [expr {$y - $inward * $via_along}]
    set reach [expr {$near + $inward * $t(pin_length)}]
    foreach layer {m2 m3} {
        draw::rect $layer [expr {$x - $metal2_half}] [expr {min($near, $reach)}] \
            [expr {$x + $metal2_half}] [expr {max($near, $reach)}]
    }

    # strap short of both rails, joined to its own through the stack
    set strap($net) [list [expr {$x - $half_strap}] $t(metal4_strap_end) \
        [expr {$x + $half_strap}] [expr {$pitch - $t(metal4_strap_end)}]]
    draw::rect m4 {*}$strap($net)
}

draw::rail_pins $width
draw::pin VDD m4 {*}$strap(VDD) inout power
draw::pin VSS m4 {*}$strap(VSS) inout ground
