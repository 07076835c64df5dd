package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/gen/template.tcl
set good $root/template/sg13g2.tmpl
set cases $root/tests/cases/template
set scratch [makeDirectory template_cases]

# the good template with one case's edits: "key value" replaces, "+key value" adds, "-key" removes
proc edited {name} {
    global good cases scratch
    set channel [open $good r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set channel [open $cases/$name.edit r]
    set edits [split [string trimright [read $channel] \n] \n]
    close $channel
    foreach edit $edits {
        set key [string trimleft [lindex $edit 0] +-]
        switch [string index $edit 0] {
            + { lappend lines [string range $edit 1 end] }
            - { set lines [lsearch -all -inline -not -regexp $lines "^$key\\s"] }
            default {
                set index [lsearch -regexp $lines "^$key\\s"]
                lset lines $index $edit
            }
        }
    }
    set file $scratch/$name.tmpl
    set channel [open $file w]
    puts $channel [join $lines \n]
    close $channel
    return $file
}

# the message must name the file and the key
proc refusal {file key} {
    if {![catch {template::read $file} message]} {
        return "accepted"
    }
    if {[string first $file $message] < 0} {
        return "file not named: $message"
    }
    if {$key ne "" && ![string match "*: $key: *" $message]} {
        return "key not named: $message"
    }
    if {[string first \n $message] >= 0} {
        return "more than one line: $message"
    }
    return refused
}

test template-good {the project's template is read whole} -body {
    set values [template::read $good]
    list [dict get $values bit_pitch] [dict get $values column_unit] [expr {[dict size $values] > 40}]
} -result {3.78 0.48 1}

test template-good-widths {every cell width is a whole number of columns} -body {
    set values [template::read $good]
    set bad {}
    dict for {key value} $values {
        if {[string match cell_width_* $key] && abs($value / 0.48 - round($value / 0.48)) > 1e-6} {
            lappend bad $key
        }
    }
    set bad
} -result {}

foreach {name key} {
    missing_key rail_width
    unknown_key rail_height
    not_a_number rail_width
    off_grid rail_width
    off_grid_least rail_width
    width_past_column cell_width_ns_mux2i_gdi_1
    width_short_of_column cell_width_ns_mux2i_gdi_1
    metal2_track_past_grid metal2_track_a0
    metal2_track_outside_bit metal2_track_a0
    metal3_track_past_grid metal3_track_s
    strap_short_of_grid metal4_strap_vdd
    fixed_value_changed bit_pitch
    key_twice rail_width
    two_values rail_width
    negative rail_width
    tap_contact_pitch_short tap_contact_pitch
    tap_contact_pitch_long tap_contact_pitch
    tap_contact_offset_past tap_contact_offset
    nwell_below_kit nwell_bottom
    nwell_above_kit nwell_bottom
    band_gap_odd pdiff_bottom
    metal3_end_short metal3_end
    metal2_track_near_bottom metal2_track_a1
    metal2_track_near_top metal2_track_z
    strap_past_tap_side metal4_strap_vss
    straps_too_close metal4_strap_vss
    strap_narrow metal4_strap_width
} {
    test template-$name "the reader refuses $name and names $key" -body {
        refusal [edited $name] $key
    } -result refused
}

test template-empty {an empty template is refused} -body {
    refusal $cases/empty.tmpl ""
} -result refused

test template-comments-only {a template of comments alone is refused} -body {
    refusal $cases/comments_only.tmpl ""
} -result refused

test template-missing-file {a missing template is refused} -body {
    refusal $scratch/no_such.tmpl ""
} -result refused

# one make_cell run in batch Magic with the given environment; its exit status and its make_cell line
proc generate {settings} {
    global root
    set status [catch {
        exec env {*}$settings \
            magic -dnull -noconsole -rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc \
            $root/gen/make_cell.tcl </dev/null 2>@1
    } output]
    return [list $status [lsearch -inline [split $output \n] "make_cell:*"]]
}

# the generator stops on a bad template before it writes anything
test template-generator-writes-nothing {make_cell exits non-zero, names the key and writes no view} -body {
    set build [makeDirectory generator_build]
    set template [edited off_grid]
    lassign [generate [list CELL=ns_mux2i_gdi_1 TEMPLATE=$template BUILD=$build]] status line
    list $status [string match "*$template: rail_width: *" $line] \
        [llength [glob -nocomplain -directory $build -type f */*]]
} -result {1 1 0}

test generator-missing-recipe {make_cell stops on a cell with no recipe and names the file} -body {
    set build [makeDirectory generator_recipe]
    lassign [generate [list CELL=ns_nothing_1 BUILD=$build]] status line
    list $status [string match "*gen/cells/ns_nothing_1.tcl: no recipe*" $line]
} -result {1 1}

test generator-gate-length {make_cell stops when gate_length is one step past the schematic's length} -body {
    set build [makeDirectory generator_gate_length]
    set template [edited gate_length_past_schematic]
    lassign [generate [list CELL=ns_tinv_1 TEMPLATE=$template BUILD=$build]] status line
    list $status [string match "*$template: gate_length: *cells/ns_tinv_1.spice" $line] \
        [llength [glob -nocomplain -directory $build -type f */*]]
} -result {1 1 0}

test generator-drc {make_cell stops on a cell that Magic's DRC flags, names the rule and writes no view} -body {
    set build [makeDirectory generator_drc]
    lassign [generate [list CELL=ns_mux2i_gdi_1 BUILD=$build RECIPES=$root/tests/cases/generator_space]] status line
    list $status [string match "*M1.b*" $line] [llength [glob -nocomplain -directory $build */*]]
} -result {1 1 0}

test generator-narrow-metal {a Metal1 line one step narrower than metal1_width stops the recipe before Magic's DRC} -body {
    set build [makeDirectory generator_narrow]
    lassign [generate [list CELL=ns_mux2i_gdi_1 BUILD=$build RECIPES=$root/tests/cases/generator]] status line
    list $status [string match "*m1 rectangle * is narrower than metal1_width" $line]  [llength [glob -nocomplain -directory $build */*]]
} -result {1 1 0}

cleanupTests
