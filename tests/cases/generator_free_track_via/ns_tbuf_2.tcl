set width $t(cell_width_ns_tbuf_2)
draw::boundary $width
draw::rails $width

# a Via1 cut alone, its lower edge one grid step onto the free track's line
set bottom [expr {$t(metal2_track_free) + $t(metal_width) / 2.0 - $t(grid)}]
draw::rect via1 $t(column_unit) $bottom [expr {$t(column_unit) + $t(via_size)}] [expr {$bottom + $t(via_size)}]
draw::free_track $cell metal2_track_free
