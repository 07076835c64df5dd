# the TopMetal1 stripes of VDD and VSS inside the core, each as its left and right edge in
# database units, left to right
proc core_stripes {block} {
    set core [$block getCoreArea]
    set stripes [dict create]
    foreach net_name {VDD VSS} {
        set net [$block findNet $net_name]
        if {$net eq "NULL"} {
            error "no net $net_name"
        }
        set found {}
        foreach swire [$net getSWires] {
            foreach box [$swire getWires] {
                if {[$box isVia] || [[$box getTechLayer] getName] ne "TopMetal1"} {
                    continue
                }
                if {[$box yMax] - [$box yMin] <= [$box xMax] - [$box xMin]
                        || [$box xMin] < [$core xMin] || [$box xMax] > [$core xMax]} {
                    continue
                }
                lappend found [list [$box xMin] [$box xMax]]
            }
        }
        if {[llength $found] == 0} {
            error "no TopMetal1 stripe of $net_name inside the core"
        }
        dict set stripes $net_name [lsort -integer -index 0 $found]
    }
    return $stripes
}
