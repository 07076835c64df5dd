package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/gen/template.tcl
array set t [template::read $root/template/sg13g2.tmpl]
set cases $root/tests/cases/views
set rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# a scratch folder left by an interrupted run would hold stale views, so it is removed first
removeDirectory views_scratch
set scratch [makeDirectory views_scratch]

# every drawn cell, from the signoff configuration
set channel [open $root/signoff/nest_slice.toml r]
regexp {cells = \[([^\]]*)\]} [read $channel] -> list
close $channel
set drawn [string map {\" "" , " "} $list]

# commands run side by side, with the exit status and output of each
proc side_by_side {commands} {
    set channels {}
    foreach command $commands {
        if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
            set channel [list failed $channel]
        }
        lappend channels $channel
    }
    set outcomes {}
    foreach channel $channels {
        if {[lindex $channel 0] eq "failed"} {
            lappend outcomes [list -1 [lindex $channel 1]]
            continue
        }
        set output [read $channel]
        set status 0
        if {[catch {close $channel} message options]} {
            set code [dict get $options -errorcode]
            set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
            if {$status < 0} {
                append output $message
            }
        }
        lappend outcomes [list $status [string trimright $output]]
    }
    return $outcomes
}

proc batch_magic {folder commands} {
    global rcfile
    list magic -dnull -noconsole -rcfile $rcfile << "[list cd $folder]\n$commands\nquit -noprompt\n"
}

# copy, optional patch and the Magic command that writes the GDS again
# (every reload gets a Magic of its own, because Magic reuses a loaded cell of the same
# name instead of reading the file)
proc reload {mag folder {patch ""}} {
    set cell [file rootname [file tail $mag]]
    file mkdir $folder
    file copy $mag $folder/$cell.mag
    if {$patch ne ""} {
        exec patch -s -N $folder/$cell.mag -i $patch
    }
    batch_magic $folder "load $cell\ngds write $cell.gds"
}

# inputs, made side by side before any check
set steps {}
set commands {}
set unmade {}

# a step's script prepares its inputs and returns the command that makes them
proc step {files script} {
    global steps commands unmade
    if {[catch {uplevel #0 $script} command]} {
        foreach file $files {
            dict set unmade $file $command
        }
        return
    }
    lappend steps $files
    lappend commands $command
}

set built [lmap cell $drawn {set gds $root/build/gds/$cell.gds}]
set mux $root/build/gds/ns_mux2i_gdi_1.gds
set missing $scratch/no_such.gds
set small $scratch/small
set generator $scratch/generator
set planted $generator/build/gds/ns_mux2i_gdi_1.gds
set tap_generator $scratch/tap_generator
set tap_planted $tap_generator/build/gds/ns_tap_1.gds
set reloaded [lmap cell $drawn {set gds $scratch/reload_$cell/$cell.gds}]
set without_psd $scratch/without_psd/ns_mux2i_gdi_1.gds

# two small cells without a boundary, the second with one more shape on Metal2
step [list $small/plain.gds $small/extra.gds] {
    file mkdir $small
    batch_magic $small [join {
        "load plain -silent"
        "box 0um 0um 1um 1um" "paint m1" "gds write plain.gds"
        "box 2um 0um 3um 1um" "paint m2" "gds write extra.gds"
    } \n]
}

foreach cell $drawn gds $reloaded {
    step [list $gds] [list reload $root/build/mag/$cell.mag [file dirname $gds]]
}

step [list $without_psd] {
    reload $root/build/mag/ns_mux2i_gdi_1.mag [file dirname $without_psd] $cases/mag_without_psd.patch
}

# make_cell finds gen, template and cells beside itself
step [list $planted] {
    file mkdir $generator
    foreach folder {gen template cells} {
        file copy $root/$folder $generator/$folder
    }
    exec patch -s -N $generator/gen/draw.tcl -i $cases/metal3_past_bottom.patch
    list env CELL=ns_mux2i_gdi_1 BUILD=$generator/build \
        magic -dnull -noconsole -rcfile $rcfile $generator/gen/make_cell.tcl </dev/null
}

step [list $tap_planted] {
    file mkdir $tap_generator
    foreach folder {gen template cells} {
        file copy $root/$folder $tap_generator/$folder
    }
    exec patch -s -N $tap_generator/gen/cells/ns_tap_1.tcl -i $cases/tap_pads_outward.patch
    list env CELL=ns_tap_1 BUILD=$tap_generator/build  magic -dnull -noconsole -rcfile $rcfile $tap_generator/gen/make_cell.tcl </dev/null
}

# magic exits 0 after most errors, so an input counts as made only if its file is there
foreach files $steps outcome [side_by_side $commands] {
    lassign $outcome status output
    foreach file $files {
        if {$status != 0 || ![file isfile $file]} {
            dict set unmade $file "$file not made (exit status $status):\n$output"
        }
    }
}

# each script runs once over all its inputs, because every KLayout start takes about two seconds
set checked [concat $built [list $missing $small/plain.gds $planted $tap_planted]]
set compared {}
foreach first $reloaded second $built {
    lappend compared $first $second
}
lappend compared $without_psd $mux $small/plain.gds $small/extra.gds \
    $small/extra.gds $small/plain.gds $small/plain.gds $missing
set template_values [list -rd bit_pitch=$t(bit_pitch) -rd rail_width=$t(rail_width) -rd tap_width=$t(tap_width)]
lassign [side_by_side [list \
    [list klayout -b -r $root/tests/gds/outside.rb -rd files=$checked {*}$template_values] \
    [list klayout -b -r $root/tests/gds/xor.rb -rd pairs=$compared]]] outside_run xor_run

# layers listed for each file or pair, keyed by what its summary or refusal line names
# (any other line, layer lines with no summary or an exit status at odds with the results
# fail the whole run)
proc parse {script status output summary refusal} {
    set results {}
    set layers {}
    foreach line [split $output \n] {
        if {[regexp {^layer (\d+/\d+) } $line -> layer]} {
            lappend layers $layer
        } elseif {[regexp $summary $line -> key count]} {
            if {$count != [llength $layers]} {
                error "$script: $count layers counted, [llength $layers] listed for $key in:\n$output"
            }
            dict set results $key [list ok $layers]
            set layers {}
        } elseif {[llength $layers] == 0 && [regexp $refusal $line -> key message]} {
            dict set results $key [list error $message]
        } else {
            error "$script: unexpected line '$line' in:\n$output"
        }
    }
    if {[llength $layers] > 0} {
        error "$script: layer lines with no summary in:\n$output"
    }
    set clean 1
    dict for {key entry} $results {
        if {$entry ne [list ok {}]} {
            set clean 0
        }
    }
    if {($status == 0) != $clean} {
        error "$script: exit status $status does not match:\n$output"
    }
    return $results
}

# the layers found for one file or pair, or an error if it was not made or was refused
proc result {results key files} {
    global unmade
    foreach file $files {
        if {[dict exists $unmade $file]} {
            error [dict get $unmade $file]
        }
    }
    if {![dict exists $results $key]} {
        error "no result for $key"
    }
    lassign [dict get $results $key] kind value
    if {$kind eq "error"} {
        error "$key: $value"
    }
    return $value
}

proc outside {gds} {
    global outside_run
    set results [parse outside.rb {*}$outside_run \
        {^outside: (\S+) \S+ \d+ layers, (\d+) outside$} {^outside: (\S+): (.+)$}]
    result $results $gds [list $gds]
}

proc xor {first second} {
    global xor_run
    set results [parse xor.rb {*}$xor_run \
        {^xor: (\S+ \S+) \d+ layers, (\d+) differ$} {^xor: (\S+ \S+): (.+)$}]
    result $results "$first $second" [list $first $second]
}

foreach tool {klayout magic patch} {
    test views-tool-$tool "$tool is on the PATH" -body {
        expr {[auto_execok $tool] ne ""}
    } -result 1
}

# only rails, tap strips, NWell and implants cross a cell's edge
foreach cell $drawn gds $built {
    test views-outside-$cell "nothing else of $cell crosses its edge" -body {
        outside $gds
    } -result {}
}

test views-outside-missing {a missing GDS fails} -body {
    outside $missing
} -returnCodes error -match glob -result {*no_such.gds: missing}

test views-outside-no-boundary {a GDS without prBoundary fails} -body {
    outside $small/plain.gds
} -returnCodes error -match glob -result {*plain.gds: no prBoundary*}

test views-outside-metal3-past-bottom {a select line drawn below the bottom edge is reported on Metal3} -body {
    outside $planted
} -result {30/0 30/2}

test views-outside-tap-pads-outward {tap pads run toward their rails are reported on Metal2 and Metal3} -body {
    outside $tap_planted
} -result {10/0 30/0}

# the built .mag reproduces the built GDS
foreach cell $drawn first $reloaded second $built {
    test views-mag-$cell "$cell.mag reloaded in Magic writes the built GDS again" -body {
        xor $first $second
    } -result {}
}

test views-mag-without-psd {a .mag without its pSD mask hint loses the pSD band} -body {
    xor $without_psd $mux
} -result 14/0

test views-xor-extra-second {a shape only in the second file is a difference} -body {
    xor $small/plain.gds $small/extra.gds
} -result 10/0

test views-xor-extra-first {a shape only in the first file is a difference} -body {
    xor $small/extra.gds $small/plain.gds
} -result 10/0

test views-xor-missing {a missing GDS fails} -body {
    xor $small/plain.gds $missing
} -returnCodes error -match glob -result {*no_such.gds: missing}

cleanupTests
