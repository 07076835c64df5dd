set width $t(cell_width_ns_tbuf_2)
draw::boundary $width
draw::rails $width

# a Metal2 line one grid step inside metal_space below the free track
set top [expr {$t(metal2_track_free) - $t(metal_width) / 2.0 - $t(metal_space) + $t(grid)}]
draw::rect m2 $t(column_unit) [expr {$top - $t(metal_width)}] [expr {$t(column_unit) + $t(pin_length)}] $top
draw::free_track $cell metal2_track_free
