# run by make demo from the project's root: openroad -exit demo/flow/timing.tcl

set platform_lib $env(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set project_lib build/lib/ns_typ_1p20V_25C.lib
set report reports/demo_timing.md

read_db build/demo/6_final.odb
read_liberty $platform_lib
read_liberty $project_lib
read_sdc build/demo/6_final.sdc
read_spef build/demo/6_final.spef

set block [ord::get_db_block]
set micron [[ord::get_db_tech] getDbUnitsPerMicron]

# sta::with_output_to_variable swallows errors, so reports are taken here
proc capture {script} {
    sta::redirect_string_begin
    set code [catch {uplevel 1 $script} result]
    set text [string trim [sta::redirect_string_end]]
    if {$code} {
        error $result
    }
    return $text
}

proc um {value} {
    format %.2f [expr {double($value) / $::micron}]
}

# instances and area by master
set counts [dict create]
set areas [dict create]
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    set name [$master getName]
    set area [expr {double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
    if {![dict exists $counts $name]} {
        dict set counts $name 0
        dict set areas $name 0.0
    }
    dict incr counts $name
    dict set areas $name [expr {[dict get $areas $name] + $area}]
}
foreach required {ns_mux2i_gdi_1 ns_mux2_tg_1 ns_tinv_1 ns_tap_1} {
    if {![dict exists $counts $required]} {
        error "timing: no instance of $required in build/demo/6_final.odb"
    }
}

# worst setup and hold, and the worst path through a GDI mux
set gdi_cells [get_cells -hierarchical -filter "ref_name == ns_mux2i_gdi_1"]
set gdi_outputs [get_pins -of_objects $gdi_cells -filter "direction == output"]
set setup_slack [sta::worst_slack -max]
set hold_slack [sta::worst_slack -min]
set setup_tns [sta::total_negative_slack -max]
set period [get_property [get_clocks clk] period]
set gdi_path [capture {
    report_checks -through $gdi_outputs -path_delay max -format full_clock_expanded \
        -fields {cap slew input_pins} -digits 3
}]
if {![string match "*(ns_mux2i_gdi_1)*" $gdi_path]} {
    error "timing: report_checks gave no path through an ns_mux2i_gdi_1"
}
set violations [capture {
    report_check_types -max_capacitance -max_slew -max_fanout -violators
}]
if {$violations eq ""} {
    set violations "none"
}

# every stress copy of the plan where stress_place.tcl fixed it, and its step from its stripe
set plan_file build/demo/stress/stress.tsv
set channel [open $plan_file r]
set plan [split [string trim [read $channel]] \n]
close $channel
source [file join [file dirname [info script]] stripes.tcl]
if {[catch {core_stripes $block} stripes]} {
    error "timing: $stripes"
}
set stress [dict create]
foreach line $plan {
    if {[string index $line 0] eq "#"} {
        continue
    }
    lassign [split $line \t] name cell net orient flip step
    set inst [$block findInst $name]
    if {$inst eq "NULL" || [[$inst getMaster] getName] ne $cell || [$inst getPlacementStatus] ne "FIRM"} {
        error "timing: the stress copy $name is not a fixed $cell in the routed database"
    }
    set x [lindex [$inst getLocation] 0]
    set width [[$inst getMaster] getWidth]
    set offset ""
    foreach stripe [dict get $stripes $net] {
        lassign $stripe left right
        if {$x + $width >= $left && $x <= $right} {
            set offset [expr {double($x - $left) / $micron}]
        }
    }
    if {$offset eq ""} {
        error "timing: the stress copy $name is under no $net stripe"
    }
    dict lappend stress $cell [list $net [$inst getOrient] $offset]
}

set die [$block getDieArea]
set core [$block getCoreArea]
set commit [exec git rev-parse --short HEAD]
if {[exec git status --porcelain --untracked-files=no] ne ""} {
    append commit " with uncommitted changes"
}

set out [open $report w]
puts $out "# ns_demo timing at typ_1p20V_25C"
puts $out ""
puts $out "Written by demo/flow/timing.tcl in `make demo` at commit $commit, from build/demo/6_final.odb with the flow's own constraints and parasitics (6_final.sdc, 6_final.spef), the platform's typical Liberty and build/lib/ns_typ_1p20V_25C.lib. The figures are for information and are not a sign-off of the block."
puts $out ""
puts $out "| figure | value |"
puts $out "|---|---|"
puts $out "| die | [um [$die dx]] um by [um [$die dy]] um |"
puts $out "| core | [um [$core xMin]] um to [um [$core xMax]] um, [um [$core yMin]] um to [um [$core yMax]] um |"
puts $out "| clock period | [format %.3f $period] ns |"
puts $out "| worst setup slack | [format %.3f $setup_slack] ns |"
puts $out "| worst hold slack | [format %.3f $hold_slack] ns |"
puts $out "| total negative setup slack | [format %.3f $setup_tns] ns |"
puts $out ""
puts $out "| cell | instances | area (um2) |"
puts $out "|---|---|---|"
set groups [list "project cells" {ns_*} "kit cells" {sg13g2_*}]
foreach {label pattern} $groups {
    set total 0
    set area 0.0
    foreach name [lsort [dict keys $counts $pattern]] {
        if {[string match sg13g2_fill_* $name]} {
            continue
        }
        set count [dict get $counts $name]
        puts $out "| $name | $count | [format %.2f [dict get $areas $name]] |"
        incr total $count
        set area [expr {$area + [dict get $areas $name]}]
    }
    puts $out "| all $label | $total | [format %.2f $area] |"
}
foreach name [lsort [dict keys $counts sg13g2_fill_*]] {
    puts $out "| $name (filler) | [dict get $counts $name] | [format %.2f [dict get $areas $name]] |"
}
puts $out ""
puts $out "Limit violations (report_check_types -max_capacitance -max_slew -max_fanout -violators): $violations"
puts $out ""
puts $out "## Copies under the TopMetal1 stripes"
puts $out ""
puts $out "Each row cell of signoff/nest_slice.toml is fixed by demo/flow/stress_place.tcl at every site step from one cell width left of a stripe to its right edge, in the four orientations, under stripes of both nets. The offset is the cell's left edge less the stripe's."
puts $out ""
puts $out "| cell | copies | under VDD | under VSS | orientations | offsets (um) |"
puts $out "|---|---|---|---|---|---|"
foreach cell [lsort [dict keys $stress]] {
    set copies [dict get $stress $cell]
    set nets [lmap copy $copies {lindex $copy 0}]
    set offsets [lsort -real [lmap copy $copies {lindex $copy 2}]]
    set orients [lsort -unique [lmap copy $copies {lindex $copy 1}]]
    puts $out [format "| %s | %d | %d | %d | %s | %.2f to %.2f |" $cell [llength $copies] \
        [llength [lsearch -all $nets VDD]] [llength [lsearch -all $nets VSS]] [join $orients {, }] \
        [lindex $offsets 0] [lindex $offsets end]]
}
puts $out ""
puts $out "## Worst path through an ns_mux2i_gdi_1"
puts $out ""
puts $out "```"
puts $out $gdi_path
puts $out "```"
close $out
puts "timing: wrote $report"
