# draws every cell named in CELLS with the generator under ROOT and prints each template key read
set root $env(ROOT)
source $root/gen/template.tcl
source $root/gen/draw.tcl
source $root/gen/topology.tcl

array set t [template::read $root/template/sg13g2.tmpl]
set read [dict create]
trace add variable t read {apply {{name key operation} {dict set ::read $key 1}}}

foreach cell $env(CELLS) {
    array unset size
    array set size [topology::sizes $root/cells/topology.tsv $cell]
    set draw::ports {}
    load $cell -silent
    source $root/gen/cells/$cell.tcl
}
foreach key [lsort [dict keys $read]] {
    puts "read $key"
}
puts "keys: [dict size $read] read"
quit -noprompt
