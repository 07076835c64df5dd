set width $t(cell_width_ns_tap_1)
draw::boundary $width
draw::rails $width

# via stacks from each rail up to its strap, inside the bit
set pitch $t(bit_pitch)
set rail [expr {$t(rail_width) / 2.0}]
set half_strap [expr {$t(metal4_strap_width) / 2.0}]
foreach {net x y} [list VDD $t(metal4_strap_vdd) [expr {$pitch - $rail}] VSS $t(metal4_strap_vss) $rail] {
    foreach via {via1 via2 via3} {
        draw::via $via $x $y v
    }
    set toward [expr {$net eq "VDD" ? -1 : 1}]
    set reach [expr {$y + $toward * ($t(via_size) / 2.0 + $t(via_end) - $t(pin_length))}]
    set outer [expr {$y - $toward * ($t(via_size) / 2.0 + $t(via_end))}]
    foreach layer {m2 m3} {
        draw::rect $layer [expr {$x - $t(metal_width) / 2.0}] [expr {min($reach, $outer)}] \
            [expr {$x + $t(metal_width) / 2.0}] [expr {max($reach, $outer)}]
    }
    set strap($net) [list [expr {$x - $half_strap}] 0 [expr {$x + $half_strap}] $pitch]
    draw::rect m4 {*}$strap($net)
}

draw::rail_pins $width
draw::pin VDD m4 {*}$strap(VDD) inout power
draw::pin VSS m4 {*}$strap(VSS) inout ground
