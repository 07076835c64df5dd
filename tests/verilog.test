package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases $root/tests/cases/verilog
source $root/tests/liberty_text.tcl
set scratch [file join $root build tests verilog]
file delete -force $scratch
file mkdir $scratch

set built $root/build/verilog/ns_cells.v
set typical $root/build/lib/ns_typ_1p20V_25C.lib
set slow $root/build/lib/ns_slow_1p08V_125C.lib

# the table point of every specify delay
set slew 0.0966
set load 0.0234

proc simple {body key} {
    set value ""
    regexp "(?:^|\[^A-Za-z0-9_\])$key\\s*:\\s*\"?(\[^\";\]*)\"?\\s*;" $body -> value
    string trim $value
}

proc position {values point where} {
    set index [lsearch -exact -real $values $point]
    if {$index < 0} {
        error "$where: index holds no $point"
    }
    return $index
}

# one table of a timing group at the point, index from the table itself; a drive-N cell, whose
# name ends in N, is read at N times the load
proc point_entry {body table where {drive 1}} {
    global slew
    set load [expr {$drive * $::load}]
    set tables [lmap {name inner} [groups $body $table] {set inner}]
    if {[llength $tables] != 1} {
        error "$where: [llength $tables] $table tables"
    }
    set inner [lindex $tables 0]
    if {![regexp {index_1\s*\(\s*"([^"]*)"} $inner -> slews]
            || ![regexp {index_2\s*\(\s*"([^"]*)"} $inner -> loads]} {
        error "$where: $table has no index"
    }
    if {![regexp {values\s*\((.*)\)\s*;} $inner -> values]} {
        error "$where: $table has no values"
    }
    set rows [lmap {whole row} [regexp -all -inline {"([^"]*)"} $values] {set row}]
    set row [lindex $rows [position [split_values $slews] $slew "$where $table index_1"]]
    set entry [lindex [split_values $row] [position [split_values $loads] $load "$where $table index_2"]]
    if {![plain_number $entry]} {
        error "$where: $table entry '$entry' is not a number"
    }
    return $entry
}

# delays at the point, keyed by cell, output, related pin, sdf_cond and timing type
proc library_delays {file} {
    set delays [dict create]
    set libraries [groups [read_text $file] library]
    if {[llength $libraries] != 2} {
        error "$file: [expr {[llength $libraries] / 2}] library groups"
    }
    foreach {cell cell_body} [groups [lindex $libraries 1] cell] {
        dict set delays $cell {}
        foreach {pin pin_body} [groups $cell_body pin] {
            foreach {unused timing} [groups $pin_body timing] {
                set related [simple $timing related_pin]
                set type [simple $timing timing_type]
                set condition [simple $timing sdf_cond]
                set where "$file: $cell $pin from $related $type $condition"
                set key [list $pin $related $condition $type]
                if {[dict exists $delays $cell $key]} {
                    error "$where: twice"
                }
                set drive [expr {[regexp {_([0-9]+)$} $cell -> number] ? $number : 1}]
                dict set delays $cell $key [list [point_entry $timing cell_rise $where $drive] \
                    [point_entry $timing cell_fall $where $drive]]
            }
        }
    }
    return $delays
}

# modules with their specify paths as condition, from, to and triples
proc verilog_paths {file} {
    set modules [dict create]
    set module ""
    set inside 0
    set number 0
    set path {^\s*(?:if\s*\((.*)\)\s*)?\(\s*(\w+)\s*=>\s*(\w+)\s*\)\s*=\s*\(([^()]*)\)\s*;\s*$}
    foreach line [split [read_text $file] \n] {
        incr number
        if {[regexp {^\s*module\s+(\w+)\s*\(} $line -> module]} {
            dict set modules $module {}
        } elseif {[regexp {^\s*specify\s*$} $line]} {
            set inside 1
        } elseif {[regexp {^\s*endspecify\s*$} $line]} {
            set inside 0
        } elseif {$inside && [string trim $line] ne ""} {
            if {![regexp $path $line -> condition from to values]} {
                error "$file:$number: not a specify path: [string trim $line]"
            }
            set triples {}
            foreach triple [split_values $values] {
                set parts [split $triple :]
                if {[llength $parts] != 3 || [llength [lmap part $parts {if {[plain_number $part]} {set part} continue}]] != 3} {
                    error "$file:$number: '$triple' is not min:typ:max"
                }
                lappend triples $parts
            }
            if {[llength $triples] ni {2 6}} {
                error "$file:$number: [llength $triples] delays, not 2 or 6"
            }
            dict lappend modules $module [list [string trim $condition] $from $to $triples]
        }
    }
    return $modules
}

# every way the Verilog's delays differ from the two libraries, empty when none
proc differences {verilog typical_file slow_file} {
    set modules [verilog_paths $verilog]
    set typical [library_delays $typical_file]
    set slow [library_delays $slow_file]
    set found {}

    dict for {cell arcs} $typical {
        if {![dict exists $modules $cell]} {
            lappend found "$cell: no module"
            continue
        }
        set used {}
        foreach item [dict get $modules $cell] {
            lassign $item condition from to triples
            set label "$cell ($from => $to)"
            if {$condition ne ""} {
                set label "$cell if ($condition) ($from => $to)"
            }
            if {[llength $triples] == 2} {
                set keys [list [list $to $from $condition combinational]]
                set picks {{0 0} {0 1}}
            } else {
                set keys [list [list $to $from $condition three_state_enable] [list $to $from $condition three_state_disable]]
                # t01 t10 t0z tz1 t1z tz0
                set picks {{0 0} {0 1} {1 0} {0 0} {1 1} {0 1}}
            }
            set missing 0
            foreach key $keys {
                if {![dict exists $arcs $key]} {
                    lappend found "$label: no [lindex $key 3] arc in $typical_file"
                    set missing 1
                } elseif {![dict exists $slow $cell $key]} {
                    lappend found "$label: no [lindex $key 3] arc in $slow_file"
                    set missing 1
                }
                lappend used $key
            }
            if {$missing} {
                continue
            }
            set number 0
            foreach triple $triples pick $picks {
                incr number
                lassign $triple least middle most
                lassign $pick arc edge
                set key [lindex $keys $arc]
                set typical_value [lindex [dict get $arcs $key] $edge]
                set slow_value [lindex [dict get $slow $cell $key] $edge]
                if {$least != $middle} {
                    lappend found "$label delay $number: min $least, typ $middle"
                }
                if {$middle != $typical_value} {
                    lappend found "$label delay $number: typ $middle, typical table $typical_value"
                }
                if {$most != $slow_value} {
                    lappend found "$label delay $number: max $most, slow table $slow_value"
                }
            }
        }
        dict for {key value} $arcs {
            lassign $key to from condition type
            if {$key ni $used} {
                lappend found [string map {"  " " "} "$cell: $type arc $from to $to $condition has no specify path"]
            }
        }
    }
    dict for {cell arcs} $slow {
        if {![dict exists $typical $cell]} {
            lappend found "$cell: in $slow_file only"
        }
    }
    return $found
}

proc count_delays {verilog} {
    set count 0
    dict for {module paths} [verilog_paths $verilog] {
        foreach item $paths {
            incr count [llength [lindex $item 3]]
        }
    }
    return $count
}

# runs the writer in its own tclsh, returning exit code, the lines it printed and whether it left a file
proc write_models {output typical_file slow_file cells} {
    global root
    set status [catch {exec [info nameofexecutable] $root/char/verilog.tcl $output $typical_file $slow_file {*}$cells 2>@1} printed]
    regsub {\n?child process exited abnormally$} $printed "" printed
    list $status $printed [file exists $output]
}

proc compiles {file} {
    global scratch
    if {[catch {exec iverilog -o [file join $scratch [file rootname [file tail $file]].vvp] $file 2>@1} printed]} {
        error "iverilog: $printed"
    }
    return 1
}

# the built models against the built libraries
test verilog-built-header {the first lines name the writer, both libraries and the table point} -body {
    set lines [lrange [split [read_text $built] \n] 0 2]
    list [string match "// written by char/verilog.tcl from build/lib/ns_typ_1p20V_25C.lib*build/lib/ns_slow_1p08V_125C.lib*" [lindex $lines 0]] \
        [string match "*input transition 0.0966 ns and load 0.0234 pF*" [lindex $lines 1]] [lindex $lines 2]
} -result {1 1 {`timescale 1ns/1ps}}

test verilog-built-compiles {iverilog compiles the built models} -body {
    compiles $built
} -result 1

test verilog-built-delays {every specify delay is its table entry at both corners and every arc has a path} -body {
    set found [differences $built $typical $slow]
    puts "verilog: [count_delays $built] delays compared"
    join $found \n
} -result {}

test verilog-built-modules {every cell of both libraries has a module} -body {
    set modules [dict keys [verilog_paths $built]]
    set missing {}
    foreach file [list $typical $slow] {
        foreach {cell body} [groups [read_text $file] cell] {
            if {$cell ni $modules} {
                lappend missing "$cell of $file"
            }
        }
    }
    set missing
} -result {}

test verilog-built-tap {ns_tap_1 is an empty module} -body {
    regexp {\nmodule ns_tap_1 \(\);\nendmodule\n} [read_text $built]
} -result 1

# the comparison on hand-made models of the small libraries
test verilog-compare-good {hand-made models that match both small libraries show no difference} -body {
    differences $cases/good.v $cases/typ.lib $cases/slow.lib
} -result {}

test verilog-compare-missing-arc {a missing path fails} -body {
    differences $cases/missing_arc.v $cases/typ.lib $cases/slow.lib
} -result {{ns_tinv_1: combinational arc A to Z has no specify path}}

test verilog-compare-swapped-edge {rise and fall exchanged fail} -body {
    differences $cases/swapped_edge.v $cases/typ.lib $cases/slow.lib
} -result {{ns_tinv_1 (A => Z) delay 1: typ 0.151, typical table 0.211} {ns_tinv_1 (A => Z) delay 1: max 0.226, slow table 0.314} {ns_tinv_1 (A => Z) delay 2: typ 0.211, typical table 0.151} {ns_tinv_1 (A => Z) delay 2: max 0.314, slow table 0.226}}

test verilog-compare-swapped-disable {0 to z and 1 to z exchanged fail} -body {
    llength [differences $cases/swapped_disable.v $cases/typ.lib $cases/slow.lib]
} -result 4

test verilog-compare-swapped-corner {typ and max exchanged fail} -body {
    llength [differences $cases/swapped_corner.v $cases/typ.lib $cases/slow.lib]
} -result 4

test verilog-compare-min {a min that is not typ fails} -body {
    differences $cases/min_differs.v $cases/typ.lib $cases/slow.lib
} -result {{ns_tinv_1 (A => Z) delay 1: min 0.212, typ 0.211}}

test verilog-compare-just-past {a max one unit in the sixth digit off its entry fails} -body {
    differences $cases/just_past.v $cases/typ.lib $cases/slow.lib
} -result {{ns_tinv_1 (A => Z) delay 1: max 0.314001, slow table 0.314}}

test verilog-compare-no-module {a library cell without a module fails} -body {
    differences $cases/no_module.v $cases/typ.lib $cases/slow.lib
} -result {{ns_tinv_1: no module}}

test verilog-compare-garbled-verilog {a specify line that is not min:typ:max fails} -body {
    differences $cases/garbled.v $cases/typ.lib $cases/slow.lib
} -returnCodes error -match glob -result {*garbled.v:10: '0.211:0.211' is not min:typ:max}

test verilog-compare-missing-verilog {a missing model file fails} -body {
    differences $cases/no_such.v $cases/typ.lib $cases/slow.lib
} -returnCodes error -match glob -result {*no_such.v: missing}

test verilog-compare-unclosed {a library with a group not closed fails} -body {
    differences $cases/good.v $cases/unclosed.lib $cases/slow.lib
} -returnCodes error -match glob -result {group library (small_typ) is not closed}

test verilog-compare-not-number {a table entry that is not a number fails} -body {
    differences $cases/good.v $cases/not_number.lib $cases/slow.lib
} -returnCodes error -match glob -result {*cell_fall entry 'nan' is not a number}

test verilog-compare-off-grid {a table whose index misses the point fails} -body {
    differences $cases/good.v $cases/off_grid.lib $cases/slow.lib
} -returnCodes error -match glob -result {*cell_rise index_1: index holds no 0.0966}

test verilog-compare-no-disable {a three-state path without its disable arc in the slow library fails} -body {
    differences $cases/good.v $cases/typ.lib $cases/no_disable.lib
} -result {{ns_tinv_1 (TE_B => Z): no three_state_disable arc in */no_disable.lib}} -match glob

# the writer on the small libraries
test verilog-write-small {the writer gives the hand-computed paths, the six three-state values in order} -body {
    set output [file join $scratch small.v]
    lassign [write_models $output $cases/typ.lib $cases/slow.lib {ns_tinv_1 ns_tap_1}] status printed
    list $status $printed [lsearch -all -inline -regexp [split [read_text $output] \n] {=>}]
} -result [list 0 {} [list \
    {        (A => Z) = (0.211:0.211:0.314, 0.151:0.151:0.226);} \
    {        (TE_B => Z) = (0.205:0.205:0.308, 0.172:0.172:0.265, 0.061:0.061:0.087, 0.205:0.205:0.308, 0.018:0.018:0.025, 0.172:0.172:0.265);}]]

test verilog-write-small-compare {the written small models match both small libraries and compile} -body {
    list [differences [file join $scratch small.v] $cases/typ.lib $cases/slow.lib] [compiles [file join $scratch small.v]]
} -result {{} 1}

test verilog-write-load-first {a template with the load as variable_1 and no index in its tables gives the same paths} -body {
    set output [file join $scratch load_first.v]
    lassign [write_models $output $cases/typ_load_first.lib $cases/slow.lib {ns_tinv_1 ns_tap_1}] status printed
    list $status [expr {[lsearch -all -inline -regexp [split [read_text $output] \n] {=>}]
        eq [lsearch -all -inline -regexp [split [read_text [file join $scratch small.v]] \n] {=>}]}]
} -result {0 1}


test verilog-write-drive-two {tables that state their own load index, twice the template's as a drive-2 cell's, are read at the template's position of 0.0234 pF} -body {
    set output [file join $scratch drive_two.v]
    lassign [write_models $output $cases/drive_two.lib $cases/slow.lib {ns_tinv_1 ns_tap_1}] status printed
    list $status [expr {[lsearch -all -inline -regexp [split [read_text $output] \n] {=>}]
        eq [lsearch -all -inline -regexp [split [read_text [file join $scratch small.v]] \n] {=>}]}]
} -result {0 1}

test verilog-write-cell-order {modules follow the order of the cells given} -body {
    regexp -all -inline {module (\w+)} [read_text [file join $scratch small.v]]
} -result {{module ns_tinv_1} ns_tinv_1 {module ns_tap_1} ns_tap_1}

test verilog-write-zero {a delay of zero is written} -body {
    set output [file join $scratch zero.v]
    lassign [write_models $output $cases/zero.lib $cases/slow.lib {ns_tinv_1 ns_tap_1}] status printed
    list $status $printed [lsearch -inline -regexp [split [read_text $output] \n] {\(A => Z\)}]
} -result {0 {} {        (A => Z) = (0.0:0.0:0.314, 0.151:0.151:0.226);}}

# each refusal is one line, and an older output is removed
foreach {name typical_case slow_case cells pattern} {
    unclosed unclosed.lib slow.lib {ns_tinv_1 ns_tap_1} {verilog: *unclosed.lib:1: group library (small_typ) is not closed}
    no_values no_values.lib slow.lib {ns_tinv_1 ns_tap_1} {verilog: *no_values.lib:21: combinational arc A to Z cell_rise: no values}
    off_grid off_grid.lib slow.lib {ns_tinv_1 ns_tap_1} {verilog: *off_grid.lib:21: combinational arc A to Z cell_rise index_1: index holds no 0.0966}
    not_number not_number.lib slow.lib {ns_tinv_1 ns_tap_1} {verilog: *not_number.lib:26: combinational arc A to Z cell_fall: row 2: 'nan' is not a number}
    no_cell typ.lib no_cell.lib {ns_tinv_1 ns_tap_1} {verilog: ns_tinv_1: no cell in *no_cell.lib}
    no_disable typ.lib no_disable.lib {ns_tinv_1 ns_tap_1} {verilog: *no_disable.lib: no three_state_disable arc TE_B to Z}
    wrong_function wrong_function.lib slow.lib {ns_tinv_1 ns_tap_1} {verilog: *wrong_function.lib:13: ns_tinv_1 pin Z: function 'A' differs from '!A' in cells/topology.tsv at A=0 TE_B=0}
    no_module typ.lib slow.lib {ns_tap_1} {verilog: ns_tinv_1: cell in *typ.lib has no module among the cells given}
    missing_library no_such.lib slow.lib {ns_tinv_1 ns_tap_1} {verilog: *no_such.lib: missing}
    negative negative.lib slow.lib {ns_tinv_1 ns_tap_1} {verilog: *negative.lib:21: combinational arc A to Z cell_rise: negative delay -0.001}
    no_sdf_cond no_sdf_cond.lib slow.lib {ns_tinv_1 ns_tap_1} {verilog: *no_sdf_cond.lib:17: ns_tinv_1: arc from A when !TE_B has no sdf_cond}
    enable_alone no_disable.lib no_disable.lib {ns_tinv_1 ns_tap_1} {verilog: *no_disable.lib: three_state_enable arc TE_B to Z: no three_state_disable arc}
} {
    test verilog-write-refuses-$name "the writer stops on $typical_case and $slow_case with one line and no output" -body {
        set output [file join $scratch refused_$name.v]
        file copy -force [file join $scratch small.v] $output
        lassign [write_models $output $cases/$typical_case $cases/$slow_case $cells] status printed exists
        list $status [llength [split $printed \n]] [string match $pattern $printed] $exists
    } -result {1 1 1 0}
}

cleanupTests
