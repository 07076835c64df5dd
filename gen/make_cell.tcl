set root [file normalize [file join [file dirname [info script]] ..]]
# magic renames the clock command
set started [::tcl::clock::milliseconds]

# a failed cell leaves nothing behind, not even its work folder
proc stop {message} {
    global work
    if {[info exists work]} {
        file delete -force $work
    }
    puts stderr "make_cell: $message"
    exit 1
}

# any Tcl error below stops the cell, since magic would exit 0 after it
if {[catch {

foreach name {CELL} {
    if {![info exists env($name)] || $env($name) eq ""} {
        stop "$name is not set"
    }
}
set cell $env(CELL)
set template_file [expr {[info exists env(TEMPLATE)] ? $env(TEMPLATE) : "$root/template/sg13g2.tmpl"}]
set build [expr {[info exists env(BUILD)] ? $env(BUILD) : "$root/build"}]
set template_file [file normalize $template_file]
set build [file normalize $build]

source $root/gen/template.tcl
source $root/gen/draw.tcl
source $root/gen/topology.tcl
source $root/gen/lef.tcl

if {[catch {template::read $template_file} values]} {
    stop $values
}
array set t $values

set recipes [expr {[info exists env(RECIPES)] ? [file normalize $env(RECIPES)] : "$root/gen/cells"}]
set recipe $recipes/$cell.tcl
if {![file isfile $recipe]} {
    stop "$recipe: no recipe for $cell"
}
if {![info exists t(cell_width_$cell)]} {
    stop "$template_file: cell_width_$cell: missing"
}
if {[catch {topology::sizes $root/cells/topology.tsv $cell} sizes]} {
    stop $sizes
}
array set size $sizes

# the layout draws every gate at the schematic's length
set schematic $root/cells/$cell.spice
if {[catch {topology::lengths $schematic $cell} lengths]} {
    stop $lengths
}
foreach length $lengths {
    if {abs($length - $t(gate_length)) > 1e-9} {
        stop "$template_file: gate_length: $t(gate_length) is not the length $length of the devices in $schematic"
    }
}

# views go to a folder of their own first, and into build/ only when all three are written
set work [file join $build tmp $cell.[pid]]
file delete -force $work
file mkdir $work
cd $work

drc off
load $cell -silent
if {[catch {source $recipe} message]} {
    stop "$recipe: $message"
}
select top cell

drc style drc(full)
drc check
drc catchup
set count [drc list count total]
if {$count != 0} {
    # drc listall reports only inside the box, which the recipe left on its last shape,
    # so the box takes the cell's extent as selected after the check, errors included
    select top cell
    box {*}[select bbox]
    set errors [drc listall why]
    if {[llength $errors] == 0} {
        stop "$recipe: Magic drc(full) counts $count errors but lists none inside the cell's extent [select bbox]"
    }
    set first [lindex $errors 0]
    set place [lmap value [lindex $errors 1 0] {format %.3f $value}]
    stop "$recipe: Magic drc(full) finds $count errors, first '$first' at $place um"
}

save $cell
gds datestamp 0
gds write $cell.gds
lef write $cell.lef

# cuts as the GDS has them, for the LEF
set cuts {}
foreach {layer name} {VIA1 Via1 VIA2 Via2 VIA3 Via3} {
    feedback clear
    select top cell
    cif see $layer
    for {set index 1} {$index <= [feedback count]} {incr index} {
        feedback find $index
        lappend cuts [list $name {*}[box values]]
    }
}
feedback clear

# the .mag carries the time of writing, which would make every rebuild differ
set channel [open $cell.mag r]
set text [read $channel]
close $channel
regsub -line {^timestamp [0-9]+$} $text {timestamp 0} text
# magic 8.3.629 saves a mask hint set by command without its value
dict for {name value} $draw::hints {
    if {[regsub -all -line "^string MASKHINTS_$name\$" $text "string MASKHINTS_$name $value" text] != 1} {
        stop "$cell.mag: no empty MASKHINTS_$name line to fill"
    }
}
regsub {^magic\n} $text "magic\n# written by gen/make_cell.tcl from gen/cells/$cell.tcl and template/sg13g2.tmpl\n" text
set channel [open $cell.mag w]
puts -nonewline $channel $text
close $channel

set channel [open $cell.lef r]
set text [read $channel]
close $channel
set channel [open $cell.lef w]
puts $channel "# written by gen/make_cell.tcl from gen/cells/$cell.tcl and template/sg13g2.tmpl"
puts -nonewline $channel [lef::add_cuts $text $cuts]
close $channel

foreach {view extension} {mag mag lef lef gds gds} {
    file mkdir [file join $build $view]
    file rename -force $cell.$extension [file join $build $view $cell.$extension]
}
cd $build
file delete -force $work
puts "make_cell: $cell drawn in [expr {[::tcl::clock::milliseconds] - $started}] ms"
} message]} {
    stop $message
}
quit -noprompt
