package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/gen/template.tcl
set values [template::read $root/template/sg13g2.tmpl]

set channel [open $root/signoff/nest_slice.toml r]
regexp {cells = \[([^\]]*)\]} [read $channel] -> list
close $channel
set drawn [string map {\" "" , " "} $list]

# keys that no drawing of the cells reads, under the generator at generator_root;
# the fixed keys are the reader's own, which checks the others' grids with them
proc unread {generator_root cells} {
    global root values
    set status [catch {
        exec env ROOT=$generator_root CELLS=$cells \
            magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
            $root/tests/keys.tcl </dev/null 2>@1
    } output]
    if {![regexp -line {^keys: (\d+) read$} $output -> count]} {
        error "keys.tcl printed no count (status $status): [string range $output end-400 end]"
    }
    set read [lmap line [regexp -all -inline -line {^read \S+$} $output] {lindex $line 1}]
    if {[llength $read] != $count} {
        error "keys.tcl listed [llength $read] keys and counted $count"
    }
    set unread {}
    foreach key [dict keys $values] {
        if {$key ni $read && ![dict exists $template::fixed $key]} {
            lappend unread $key
        }
    }
    return $unread
}

test keys-all-read {every template key is read while the drawn cells are drawn} -body {
    unread $root $drawn
} -result {}

test keys-planted-unread {with draw::rect no longer bounding Metal1, metal1_width is named} -body {
    set scratch [makeDirectory keys_planted]
    file delete -force $scratch/gen $scratch/template $scratch/cells
    foreach folder {gen template cells} {
        file copy $root/$folder $scratch/$folder
    }
    exec patch -s -d $scratch -p1 -i $root/tests/cases/keys/metal1_width_unread.patch
    unread $scratch $drawn
} -result {metal1_width}

test keys-no-cell {a cell without a recipe fails the run} -body {
    unread $root ns_nothing_1
} -returnCodes error -match glob -result {keys.tcl printed no count*}

cleanupTests
