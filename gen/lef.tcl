namespace eval lef {
    variable metals {Via1 {Metal1 Metal2} Via2 {Metal2 Metal3} Via3 {Metal3 Metal4}}
}

# pin and obstruction shapes of one macro in a LEF text, as a dict of name to {layer rect ...},
# with the obstructions under the name OBS
proc lef::shapes {text} {
    set shapes [dict create]
    set owner ""
    set layer ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $words 0] {
            PIN {
                set owner [lindex $words 1]
                set layer ""
            }
            OBS {
                set owner OBS
                set layer ""
            }
            LAYER {
                if {$owner eq ""} {
                    error "line $number: LAYER outside a pin or OBS"
                }
                set layer [lindex $words 1]
            }
            RECT {
                if {$layer eq "" || [llength $words] != 5} {
                    error "line $number: RECT without a layer or four numbers"
                }
                foreach value [lrange $words 1 end] {
                    if {![string is double -strict $value]} {
                        error "line $number: '$value' is not a number"
                    }
                }
                dict lappend shapes $owner [list $layer {*}[lrange $words 1 end]]
            }
            END {
                if {[lindex $words 1] eq $owner || ($owner eq "OBS" && [llength $words] == 1)} {
                    set owner ""
                    set layer ""
                }
            }
        }
    }
    return $shapes
}

# area of rect that a list of rects covers; magic's rects on one layer do not overlap
proc lef::covered {rects rect} {
    lassign $rect u1 v1 u2 v2
    set area 0.0
    foreach other $rects {
        lassign $other x1 y1 x2 y2
        set width [expr {min($x2, $u2) - max($x1, $u1)}]
        set height [expr {min($y2, $v2) - max($y1, $v1)}]
        if {$width > 0 && $height > 0} {
            set area [expr {$area + $width * $height}]
        }
    }
    return $area
}

# the pin whose metal above or below covers a cut, or OBS when none does
proc lef::owner {shapes layer rect} {
    variable metals
    lassign $rect u1 v1 u2 v2
    set area [expr {($u2 - $u1) * ($v2 - $v1)}]
    set pins {}
    dict for {name list} $shapes {
        if {$name eq "OBS"} {
            continue
        }
        foreach metal [dict get $metals $layer] {
            set rects {}
            foreach shape $list {
                if {[lindex $shape 0] eq $metal} {
                    lappend rects [lrange $shape 1 end]
                }
            }
            if {[covered $rects $rect] > $area * (1 - 1e-6)} {
                lappend pins $name
                break
            }
        }
    }
    if {[llength $pins] > 1} {
        error "$layer cut at $rect joins pins [join $pins {, }]"
    }
    return [expr {[llength $pins] == 1 ? [lindex $pins 0] : "OBS"}]
}

# the LEF text with every cut in the port of the pin it joins, or else in OBS;
# magic writes no cut layers, and a router that cannot see a cell's vias puts its own beside them
proc lef::add_cuts {text cuts} {
    variable metals
    set shapes [shapes $text]
    set added [dict create]
    foreach cut $cuts {
        lassign $cut layer x1 y1 x2 y2
        if {![dict exists $metals $layer]} {
            error "cut layer '$layer' is not Via1, Via2 or Via3"
        }
        set owner [owner $shapes $layer [list $x1 $y1 $x2 $y2]]
        dict lappend added $owner [list $layer [format "        RECT %.3f %.3f %.3f %.3f ;" $x1 $y1 $x2 $y2]]
    }
    dict for {owner list} $added {
        set lines {}
        set previous ""
        foreach item [lsort -index 0 $list] {
            lassign $item layer rect
            if {$layer ne $previous} {
                lappend lines "      LAYER $layer ;"
            }
            lappend lines $rect
            set previous $layer
        }
        dict set added $owner $lines
    }

    set lines [split $text \n]
    set result {}
    set owner ""
    set macro ""
    foreach line $lines {
        set words [regexp -all -inline {[^\s;]+} $line]
        switch -- [lindex $words 0] {
            MACRO { set macro [lindex $words 1] }
            PIN { set owner [lindex $words 1] }
            OBS { set owner OBS }
            END {
                if {[llength $words] == 1 && $owner ne "" && [dict exists $added $owner]} {
                    lappend result {*}[dict get $added $owner]
                    dict unset added $owner
                    if {$owner eq "OBS"} {
                        set owner ""
                    }
                } elseif {[llength $words] == 1 && $owner eq "OBS"} {
                    set owner ""
                } elseif {[lindex $words 1] eq $macro && $macro ne ""} {
                    if {[dict exists $added OBS]} {
                        lappend result "  OBS" {*}[dict get $added OBS] "  END"
                        dict unset added OBS
                    }
                }
            }
        }
        lappend result $line
    }
    if {[dict size $added] > 0} {
        error "no PORT or macro end found for the cuts of [join [dict keys $added] {, }]"
    }
    return [join $result \n]
}
