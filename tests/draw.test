package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/gen/template.tcl
source $root/gen/draw.tcl
array set t [template::read $root/template/sg13g2.tmpl]

proc rounded {values} {
    lmap value $values {format %.3f $value}
}

test draw-walk-contact-gate {a contact, a gate and a contact keep contact_gate_space between them} -body {
    rounded [draw::walk 0.15 {c g c}]
} -result {0.220 0.490 0.730 0.960}

test draw-walk-series-gates {two gates with no contact between them keep gate_space} -body {
    rounded [draw::walk 0.15 {c g g c}]
} -result {0.220 0.490 0.800 1.040 1.270}

test draw-walk-extra {a number widens only the space that follows it} -body {
    rounded [draw::walk 0.15 {c g 0.035 c g c}]
} -result {0.220 0.490 0.765 1.035 1.275 1.505}

test draw-band-bottom {a device sits on the band's bottom edge by default} -body {
    rounded [draw::band p 0.74]
} -result {2.060 2.800}

test draw-band-top {a device can sit against the band's top edge} -body {
    rounded [draw::band p 1.00 top]
} -result {2.300 3.300}

test draw-band-full {a device as wide as the band fits} -body {
    rounded [draw::band n [expr {$t(ndiff_top) - $t(ndiff_bottom)}]]
} -result {0.480 1.440}

test draw-band-past {a device one grid step wider than the band is refused} -body {
    draw::band n [expr {$t(ndiff_top) - $t(ndiff_bottom) + $t(grid)}]
} -returnCodes error -match glob -result {a n device of width 0.965 does not fit*}

test draw-band-past-top {the top alignment refuses the same width} -body {
    draw::band p [expr {$t(pdiff_top) - $t(pdiff_bottom) + $t(grid)}] top
} -returnCodes error -match glob -result {a p device of width 1.245 does not fit*}

test draw-walk-garbled {an element that is not c, g or a length is refused} -body {
    draw::walk 0.15 {c x c}
} -returnCodes error -result {strip element 'x' is not c, g or a length}

test draw-band-garbled {an alignment other than bottom or top is refused} -body {
    draw::band n 0.74 middle
} -returnCodes error -result {band alignment 'middle' is not bottom or top}

test draw-rect-narrow-metal2 {a Metal2 line one grid step narrower than metal_width is refused} -body {
    draw::rect m2 0 0 [expr {$t(metal_width) - $t(grid)}] 1.0
} -returnCodes error -result {m2 rectangle 0.000 0.000 0.195 1.000 is narrower than metal_width}

test draw-rect-narrow-metal4-height {a Metal4 line one grid step too low is refused as well} -body {
    draw::rect m4 0 0 1.0 [expr {$t(metal_width) - $t(grid)}]
} -returnCodes error -result {m4 rectangle 0.000 0.000 1.000 0.195 is narrower than metal_width}

# painting recorded in place of Magic's box and paint
proc box {args} {
    set ::box $args
}
namespace eval magic {}
proc magic::paint {layer} {
    lappend ::painted $layer {*}$::box
}

test draw-contact-span-least {a contact span of contact_size and both Metal1 ends paints the contact inside its Metal1} -body {
    set ::painted {}
    draw::contact_span n 1.0 0.50 [expr {0.50 + $t(contact_size) + 2 * $t(metal1_contact_end)}]
    set ::painted
} -result {ndc 1.000um 0.550um 1.160um 0.710um m1 1.000um 0.500um 1.160um 0.760um}

test draw-contact-span-short {a contact span one grid step shorter is refused before anything is painted} -body {
    set ::painted {}
    list [catch {draw::contact_span p 1.0 0.50 [expr {0.50 + $t(contact_size) + 2 * $t(metal1_contact_end) - $t(grid)}]} message] \
        $message $::painted
} -result {1 {a contact whose Metal1 runs from 0.500 to 0.755 is shorter than contact_size and metal1_contact_end at both ends} {}}

test draw-contact-span-reversed {a span given top first is refused} -body {
    draw::contact_span n 1.0 0.76 0.50
} -returnCodes error -result {a contact whose Metal1 runs from 0.760 to 0.500 is shorter than contact_size and metal1_contact_end at both ends}

# the side checks need only the cell width that draw::boundary records
set draw::cell_width 2.40

test draw-strip-at-side {a strip ending exactly diffusion_side inside the cell passes} -body {
    draw::strip_inside ns_test_1 stack TE Z 0.15 2.25
} -result {}

test draw-strip-past-side {a strip one grid step past the cell width less diffusion_side is refused} -body {
    draw::strip_inside ns_test_1 stack TE Z 0.15 2.255
} -returnCodes error -result {ns_test_1: the stack strip ends at 2.255 after its Z column, past the cell width 2.400 less diffusion_side 0.150 (2.250)}

test draw-strip-before-side {a strip starting one grid step short of diffusion_side is refused} -body {
    draw::strip_inside ns_test_1 stack TE Z 0.145 2.25
} -returnCodes error -result {ns_test_1: the stack strip starts at 0.145 before its TE column, closer to the left side than diffusion_side 0.150}

test draw-side-clear-via-at-limit {a Via1 whose cut is half of cut_space from the side passes} -body {
    draw::side_clear ns_test_1 "select pad" via1 0.105 0.305
} -result {}

test draw-side-clear-via-past {a Via1 whose cut is one grid step closer is refused, by its cut's edge} -body {
    draw::side_clear ns_test_1 "select pad" via1 0.100 0.300
} -returnCodes error -result {ns_test_1: the Via1 of the select pad starts at 0.105, closer to the left side than half of cut_space (0.110)}

test draw-side-clear-metal2-right {a Metal2 pad one grid step past half of metal_space from the right side is refused} -body {
    draw::side_clear ns_test_1 "Z via" m2 2.00 2.30
} -returnCodes error -result {ns_test_1: the Metal2 of the Z via ends at 2.300, past the cell width 2.400 less half of metal_space (2.295)}

test draw-side-clear-layer {a layer with no side space is refused} -body {
    draw::side_clear ns_test_1 "gate" poly 1.0 1.13
} -returnCodes error -result {ns_test_1: no side space for layer 'poly'}

test draw-side-no-boundary {a side check before the boundary is drawn is refused} -body {
    set draw::cell_width ""
    draw::strip_inside ns_test_1 stack TE Z 0.15 2.25
} -returnCodes error -result {ns_test_1: the stack strip is checked before the cell boundary is drawn}

cleanupTests
