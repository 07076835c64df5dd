namespace eval draw {
    # the name of each layer and the space its shapes keep to a mirrored neighbour's
    variable side_space {
        m1 {Metal1 metal1_space}
        m2 {Metal2 metal_space}
        m3 {Metal3 metal_space}
        m4 {Metal4 metal_space}
        via1 {Via1 cut_space}
        via2 {Via2 cut_space}
        via3 {Via3 cut_space}
    }
    # the width of the cell being drawn
    variable cell_width ""
    variable ports {}
    # mask hints in the cell's internal units, as the .mag must carry them
    variable hints {}
    variable least_width {m1 metal1_width m2 metal_width m3 metal_width m4 metal_width}
}

proc draw::um {value} {
    return [format %.3fum $value]
}

# magic reads the command name, so the fully qualified ::paint fails;
# a metal narrower than its layer's minimum width is refused before Magic's DRC sees it
proc draw::rect {layer x1 y1 x2 y2} {
    global t
    variable least_width
    if {[dict exists $least_width $layer]} {
        set key [dict get $least_width $layer]
        if {min($x2 - $x1, $y2 - $y1) < $t($key) - 1e-9} {
            error [format "%s rectangle %.3f %.3f %.3f %.3f is narrower than %s" $layer $x1 $y1 $x2 $y2 $key]
        }
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    magic::paint $layer
}

# boundary and the LEF properties of a row cell
proc draw::boundary {width} {
    global t
    variable cell_width $width
    box 0um 0um [um $width] [um $t(bit_pitch)]
    property FIXED_BBOX [box values]
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
}

# rails, tap strips, tap contacts and the NWell every bit carries
proc draw::rails {width} {
    global t
    set pitch $t(bit_pitch)
    set rail [expr {$t(rail_width) / 2.0}]
    set tap [expr {$t(tap_width) / 2.0}]
    set half [expr {$t(contact_size) / 2.0}]

    rect m1 0 -$rail $width $rail
    rect m1 0 [expr {$pitch - $rail}] $width [expr {$pitch + $rail}]

    rect psd 0 -$tap $width $tap
    rect nsd 0 [expr {$pitch - $tap}] $width [expr {$pitch + $tap}]
    for {set x $t(tap_contact_offset)} {$x < $width} {set x [expr {$x + $t(tap_contact_pitch)}]} {
        rect psc [expr {$x - $half}] -$half [expr {$x + $half}] $half
        rect nsc [expr {$x - $half}] [expr {$pitch - $half}] [expr {$x + $half}] [expr {$pitch + $half}]
    }

    rect nwell -$t(nwell_side_overhang) $t(nwell_bottom) \
        [expr {$width + $t(nwell_side_overhang)}] [expr {$pitch + $t(nwell_top_overhang)}]

    # magic has no pSD layer to paint, but ORs a mask hint into the pSD it derives
    variable hints
    box [um -$t(psd_side_overhang)] [um $t(psd_band_bottom)] \
        [um [expr {$width + $t(psd_side_overhang)}]] [um $t(psd_band_top)]
    property MASKHINTS_PSD [box values]
    set units [units]
    units internal
    dict set hints PSD [box values]
    units {*}$units
}

# left edges of a row of diffusion contacts (c) and gates (g) on one strip,
# starting at the strip's left end x; a number widens the next space by that much
proc draw::walk {x elements} {
    global t
    set lefts {}
    set x [expr {$x + $t(contact_diffusion_enclosure)}]
    set previous ""
    set extra 0
    foreach element $elements {
        if {[string is double -strict $element]} {
            set extra [expr {$extra + $element}]
            continue
        }
        if {$element ni {c g}} {
            error "strip element '$element' is not c, g or a length"
        }
        if {$previous eq "g" && $element eq "g"} {
            set x [expr {$x + $t(gate_space)}]
        } elseif {$previous ne ""} {
            set x [expr {$x + $t(contact_gate_space)}]
        }
        set x [expr {$x + $extra}]
        set extra 0
        lappend lefts $x
        set x [expr {$x + ($element eq "c" ? $t(contact_size) : $t(gate_length))}]
        set previous $element
    }
    lappend lefts [expr {$x + $t(contact_diffusion_enclosure)}]
    return $lefts
}

# y extent of a device of width w in the N or P band, against the band's bottom or top edge
proc draw::band {kind w {align bottom}} {
    global t
    set bottom $t(${kind}diff_bottom)
    set top $t(${kind}diff_top)
    if {$w > $top - $bottom + 1e-9} {
        error [format "a %s device of width %.3f does not fit between %.3f and %.3f" $kind $w $bottom $top]
    }
    if {$align ni {bottom top}} {
        error "band alignment '$align' is not bottom or top"
    }
    if {$align eq "top"} {
        return [list [expr {$top - $w}] $top]
    }
    return [list $bottom [expr {$bottom + $w}]]
}

# a diffusion strip, named with its first and last columns, ends diffusion_side inside
# both sides, so it keeps diffusion_space from a neighbour's (Act.b)
proc draw::strip_inside {cell strip first last x1 x2} {
    global t
    variable cell_width
    if {$cell_width eq ""} {
        error "$cell: the $strip strip is checked before the cell boundary is drawn"
    }
    set side $t(diffusion_side)
    if {$x1 < $side - 1e-9} {
        error [format "%s: the %s strip starts at %.3f before its %s column, closer to the left side than diffusion_side %.3f" \
            $cell $strip $x1 $first $side]
    }
    if {$x2 > $cell_width - $side + 1e-9} {
        error [format "%s: the %s strip ends at %.3f after its %s column, past the cell width %.3f less diffusion_side %.3f (%.3f)" \
            $cell $strip $x2 $last $cell_width $side [expr {$cell_width - $side}]]
    }
}

# a pad or line keeps half its layer's space from both sides, a via measured at its cut
proc draw::side_clear {cell shape layer x1 x2} {
    global t
    variable cell_width
    variable side_space
    if {$cell_width eq ""} {
        error "$cell: the $shape is checked before the cell boundary is drawn"
    }
    if {![dict exists $side_space $layer]} {
        error "$cell: no side space for layer '$layer'"
    }
    lassign [dict get $side_space $layer] name key
    set least [expr {$t($key) / 2.0}]
    if {[string match via* $layer]} {
        set x1 [expr {$x1 + $template::via_cut_border}]
        set x2 [expr {$x2 - $template::via_cut_border}]
    }
    if {$x1 < $least - 1e-9} {
        error [format "%s: the %s of the %s starts at %.3f, closer to the left side than half of %s (%.3f)" \
            $cell $name $shape $x1 $key $least]
    }
    if {$x2 > $cell_width - $least + 1e-9} {
        error [format "%s: the %s of the %s ends at %.3f, past the cell width %.3f less half of %s (%.3f)" \
            $cell $name $shape $x2 $cell_width $key [expr {$cell_width - $least}]]
    }
}

proc draw::diffusion {kind x1 x2 y1 y2} {
    rect [expr {$kind eq "n" ? "ndiff" : "pdiff"}] $x1 $y1 $x2 $y2
}

# a diffusion contact column with its Metal1, from x over the strip y1 to y2
proc draw::contact {kind x y1 y2} {
    global t
    set enclosure $t(contact_diffusion_enclosure)
    set end $t(metal1_contact_end)
    set bottom [expr {$y1 + $enclosure}]
    set top [expr {$y2 - $enclosure}]
    set right [expr {$x + $t(contact_size)}]
    rect [expr {$kind eq "n" ? "ndc" : "pdc"}] $x $bottom $right $top
    rect m1 $x [expr {$bottom - $end}] $right [expr {$top + $end}]
    return [list [expr {$bottom - $end}] [expr {$top + $end}]]
}

# a diffusion contact column whose Metal1 runs exactly from y1 to y2, for a column cut short
# so that another net's Metal1 can pass the rest of the strip
proc draw::contact_span {kind x y1 y2} {
    global t
    set end $t(metal1_contact_end)
    if {$y2 - $y1 < $t(contact_size) + 2 * $end - 1e-9} {
        error [format "a contact whose Metal1 runs from %.3f to %.3f is shorter than contact_size and metal1_contact_end at both ends" $y1 $y2]
    }
    rect [expr {$kind eq "n" ? "ndc" : "pdc"}] $x [expr {$y1 + $end}] [expr {$x + $t(contact_size)}] [expr {$y2 - $end}]
    rect m1 $x $y1 [expr {$x + $t(contact_size)}] $y2
    return [list $y1 $y2]
}

# a vertical gate over y1 to y2, poly past both ends
proc draw::gate {x y1 y2} {
    global t
    rect poly $x [expr {$y1 - $t(gate_extension)}] [expr {$x + $t(gate_length)}] [expr {$y2 + $t(gate_extension)}]
}

# a poly contact with its lower left corner at x y, its poly pad and Metal1 ends
# along direction (h or v)
proc draw::poly_contact {x y direction} {
    global t
    set size $t(contact_size)
    set pad $t(poly_contact_enclosure)
    set end $t(metal1_contact_end)
    rect poly [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $size + $pad}] [expr {$y + $size + $pad}]
    rect pc $x $y [expr {$x + $size}] [expr {$y + $size}]
    if {$direction eq "h"} {
        rect m1 [expr {$x - $end}] $y [expr {$x + $size + $end}] [expr {$y + $size}]
    } else {
        rect m1 $x [expr {$y - $end}] [expr {$x + $size}] [expr {$y + $size + $end}]
    }
}

# a via centred on x y; the metal on both sides reaches via_end past it along direction,
# and Metal1 under Via1 also reaches via_metal1_side past it across,
# and the x extent of each of its three layers is returned
proc draw::via {name x y direction} {
    global t
    set half [expr {$t(via_size) / 2.0}]
    set lower [dict get {via1 m1 via2 m2 via3 m3} $name]
    set upper [dict get {via1 m2 via2 m3 via3 m4} $name]
    set extents {}
    foreach layer [list $lower $upper] {
        set along [expr {$half + $t(via_end)}]
        set across $half
        if {$layer eq "m1"} {
            set across [expr {$across + $t(via_metal1_side)}]
        }
        if {$direction eq "h"} {
            rect $layer [expr {$x - $along}] [expr {$y - $across}] [expr {$x + $along}] [expr {$y + $across}]
            lappend extents $layer [expr {$x - $along}] [expr {$x + $along}]
        } else {
            rect $layer [expr {$x - $across}] [expr {$y - $along}] [expr {$x + $across}] [expr {$y + $along}]
            lappend extents $layer [expr {$x - $across}] [expr {$x + $across}]
        }
    }
    rect $name [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    lappend extents $name [expr {$x - $half}] [expr {$x + $half}]
    return $extents
}

# a horizontal data pin on its Metal2 track, from x1 to x2
proc draw::metal2_pin {name track x1 x2 class} {
    global t
    set half [expr {$t(metal_width) / 2.0}]
    rect m2 $x1 [expr {$track - $half}] $x2 [expr {$track + $half}]
    pin $name m2 $x1 [expr {$track - $half}] $x2 [expr {$track + $half}] $class signal
}

# a vertical select or enable pin on its Metal3 track, over the bit
proc draw::metal3_pin {name track class} {
    global t
    set half [expr {$t(metal_width) / 2.0}]
    set bottom $t(metal3_end)
    set top [expr {$t(bit_pitch) - $t(metal3_end)}]
    rect m3 [expr {$track - $half}] $bottom [expr {$track + $half}] $top
    pin $name m3 [expr {$track - $half}] $bottom [expr {$track + $half}] $top $class signal
}

# rails as the VDD and VSS ports, in .subckt order after the signals
proc draw::rail_pins {width} {
    global t
    set pitch $t(bit_pitch)
    set rail [expr {$t(rail_width) / 2.0}]
    pin VDD m1 0 [expr {$pitch - $rail}] $width [expr {$pitch + $rail}] inout power
    pin VSS m1 0 -$rail $width $rail inout ground
}

# a labelled port; a second shape of the same name joins the first one's port
proc draw::pin {name layer x1 y1 x2 y2 class use} {
    variable ports
    if {![dict exists $ports $name]} {
        dict set ports $name [expr {[dict size $ports] + 1}]
    }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make [dict get $ports $name]
    port class $class
    port use $use
}

# a Metal2 track that the cell leaves free over its whole width for a line routed across it;
# every Metal2 keeps metal_space from that line and no Via1 lies under it
proc draw::free_track {cell key} {
    global t
    variable cell_width
    if {$cell_width eq ""} {
        error "$cell: the free track $key is checked before the cell boundary is drawn"
    }
    set track $t($key)
    set half [expr {$t(metal_width) / 2.0}]
    set where [format "the free track %s at %.3f" $key $track]
    set metal2 [format "Metal2 at %%s um comes within metal_space (%.3f) of the line on %s" $t(metal_space) $where]

    # magic finds a Via1 only as via1, never as Metal2
    foreach {layer reach problem} [list m2 [expr {$half + $t(metal_space)}] $metal2 \
            via1 $half "Via1 at %s um lies under the line on $where"] {
        box 0um [um [expr {$track - $reach}]] [um $cell_width] [um [expr {$track + $reach}]]
        select clear
        select area $layer
        set found [lindex [what -list] 0]
        if {[llength $found] > 0} {
            set place [lmap value [select bbox] {format %.3f $value}]
            select clear
            error "$cell: [format $problem $place]"
        }
        select clear
    }
}
