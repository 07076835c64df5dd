set width $t(cell_width_ns_mux2i_gdi_1)
draw::boundary $width
draw::rails $width

# Metal1 one grid step narrower than M1.a
draw::rect m1 1.0 1.6 [expr {1.0 + $t(metal1_width) - $t(grid)}] 2.2
