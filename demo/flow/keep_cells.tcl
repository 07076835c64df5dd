# ns_tap_1 has no output, and eliminate_dead_logic takes the second driver of
# a shared line for dead logic, so every instance of a project cell is kept
# through the floorplan (release_cells.tcl ends it). global_connect skips an
# instance that is kept, so the supplies are connected first, with the
# platform's own rules.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set kept [dict create]
foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if {![string match ns_* $master]} {
        continue
    }
    foreach pin {VDD VSS} {
        set iterm [$inst findITerm $pin]
        if {$iterm eq "NULL" || [$iterm getNet] eq "NULL" || [[$iterm getNet] getName] ne $pin} {
            error "keep_cells: [$inst getName] has no $pin on net $pin"
        }
    }
    $inst setDoNotTouch 1
    dict incr kept $master
}
if {![dict exists $kept ns_tap_1]} {
    error "keep_cells: no instance of ns_tap_1 in the netlist"
}
dict for {master count} $kept {
    puts "keep_cells: $count instances of $master kept"
}
