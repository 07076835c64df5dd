set width $t(cell_width_ns_mux2i_gdi_1)
draw::boundary $width
draw::rails $width

# two Metal1 lines one grid step closer than M1.b
draw::rect m1 0.6 1.2 [expr {0.6 + $t(metal1_width)}] 2.4
draw::rect m1 [expr {0.6 + $t(metal1_width) + $t(metal1_space) - $t(grid)}] 1.2 \
    [expr {0.6 + 2 * $t(metal1_width) + $t(metal1_space) - $t(grid)}] 2.4
