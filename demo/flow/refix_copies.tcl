# after global and after detailed route: both steps left a few stress copies PLACED where
# stress_place.tcl had fixed them (FIRM), though none had moved; each copy is fixed again where
# it was placed, and a copy that moved stops the flow
set places_file [file normalize [file join [file dirname [info script]] .. .. build demo stress placed.tsv]]
set channel [open $places_file r]
set lines [split [string trim [read $channel]] \n]
close $channel

set block [ord::get_db_block]
set fixed 0
foreach line $lines {
    if {[llength [split $line \t]] != 4} {
        error "refix_copies: $places_file: '$line' is not four fields"
    }
    lassign [split $line \t] name x y orient
    set inst [$block findInst $name]
    if {$inst eq "NULL"} {
        error "refix_copies: no instance $name in the database"
    }
    if {[$inst getLocation] ne [list $x $y] || [$inst getOrient] ne $orient} {
        error "refix_copies: $name is at [$inst getLocation] [$inst getOrient], stress_place put it at $x $y $orient"
    }
    if {[$inst getPlacementStatus] ne "FIRM"} {
        puts "refix_copies: $name was [$inst getPlacementStatus], fixed again"
        $inst setPlacementStatus FIRM
        incr fixed
    }
}
puts "refix_copies: [llength $lines] copies where stress_place put them, $fixed fixed again"
