# after eliminate_dead_logic: the resizer may buffer the nets of the project's cells from
# here on, which it refuses to do at a pin of a kept instance; ns_tap_1 has no signal pin
# and stays kept
set released 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [[$inst getMaster] getName]
    if {[string match ns_* $master] && $master ne "ns_tap_1"} {
        $inst setDoNotTouch 0
        incr released
    }
}
puts "release_cells: $released instances of the project's cells released"
