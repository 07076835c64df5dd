namespace eval capacitance_hand {
    variable boltzmann 1.3806505e-23
    variable charge 1.6021918e-19
    variable permittivity 8.8541878176e-12
    variable kelvin 273.15
}

proc capacitance_hand::read_text {path} {
    if {![file isfile $path]} {
        error "$path: missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# continuation lines joined, comments dropped
proc capacitance_hand::logical_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc capacitance_hand::number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} \
            $text -> mantissa scale]} {
        error "not a number: '$text'"
    }
    if {$scale eq ""} {
        return [expr {double($mantissa)}]
    }
    return [expr {$mantissa * [dict get $scales [string tolower $scale]]}]
}

# a kit expression over numbers and bound names
proc capacitance_hand::evaluate {expression bindings} {
    set rest $expression
    set tcl ""
    while {[set rest [string trimleft $rest]] ne ""} {
        if {[regexp -nocase {^(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?} $rest token]} {
            append tcl "double($token)"
        } elseif {[regexp {^[A-Za-z_][A-Za-z_0-9]*} $rest token]} {
            if {![dict exists $bindings $token]} {
                error "'$expression': $token is not defined"
            }
            append tcl "([dict get $bindings $token])"
        } elseif {[regexp {^[-+*/()]} $rest token]} {
            append tcl $token
        } else {
            error "'$expression': cannot read '[string index $rest 0]'"
        }
        set rest [string range $rest [string length $token] end]
    }
    if {[catch {expr $tcl} value]} {
        error "'$expression': $value"
    }
    return $value
}

proc capacitance_hand::model_files {kit_root} {
    set folder [file join $kit_root libs.tech ngspice models]
    return [dict create \
        corner [file join $folder cornerMOSlv.lib] \
        devices [file join $folder sg13g2_moslv_mod.lib] \
        parameters [file join $folder sg13g2_moslv_parm.lib]]
}

# .param values of one .LIB section
proc capacitance_hand::corner_parameters {path section} {
    set inside 0
    set found 0
    set parameters [dict create]
    foreach line [logical_lines [read_text $path]] {
        set words [regexp -inline -all {\S+} $line]
        set keyword [string tolower [lindex $words 0]]
        if {$keyword eq ".lib" && [lindex $words 1] eq $section} {
            set inside 1
            set found 1
            continue
        }
        if {$keyword eq ".endl" && $inside} {
            set inside 0
            continue
        }
        if {!$inside || $keyword ne ".param"} {
            continue
        }
        if {![regexp {^\.param\s+([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            error "$path: section $section has an unreadable line '$line'"
        }
        if {![string is double -strict $value]} {
            error "$path: section $section gives $name the value '$value'"
        }
        dict set parameters $name [expr {double($value)}]
    }
    if {!$found} {
        error "$path: no section $section"
    }
    return $parameters
}

# parameters of one .model card, unquoted values checked, expressions left as text
proc capacitance_hand::model_parameters {path model} {
    foreach line [logical_lines [read_text $path]] {
        if {![regexp -nocase "^\\.model\\s+$model\\s+(\\S+)(.*)\$" $line -> type body]} {
            continue
        }
        set parameters [dict create]
        set pairs {([A-Za-z_][A-Za-z_0-9]*)\s*=\s*('[^']*'|[^\s']+)}
        foreach {pair name value} [regexp -inline -all $pairs $body] {
            if {[string index $value 0] eq "'"} {
                set value [string range $value 1 end-1]
            } elseif {![string is double -strict $value]} {
                error "$path: model $model gives $name the value '$value'"
            }
            dict set parameters [string tolower $name] $value
        }
        set left [string trim [regsub -all $pairs $body ""]]
        if {$left ne ""} {
            error "$path: model $model has unreadable text '$left'"
        }
        return $parameters
    }
    error "$path: no model $model"
}

proc capacitance_hand::model_value {model name bindings} {
    if {![dict exists $model $name]} {
        error "model parameter $name is missing"
    }
    if {[catch {evaluate [dict get $model $name] $bindings} value]} {
        error "model parameter $name: $value"
    }
    return $value
}

# instance defaults and the model behind one kit MOS subcircuit
proc capacitance_hand::device_defaults {path subcircuit} {
    set lines [logical_lines [read_text $path]]
    set start [lsearch -regexp $lines "^\\.subckt\\s+$subcircuit\\s"]
    if {$start < 0} {
        error "$path: no subcircuit $subcircuit"
    }
    set defaults [dict create]
    foreach {pair name value} [regexp -inline -all {(\w+)=(\S+)} [lindex $lines $start]] {
        if {[catch {number $value} parsed]} {
            error "$path: $subcircuit gives $name the value '$value'"
        }
        dict set defaults [string tolower $name] $parsed
    }

    # the first N card is the rfmode 0 branch, which every cell here uses
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[regexp -nocase {^\.ends} $line]} {
            break
        }
        if {[regexp -nocase {^N\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} $line -> model]} {
            return [list $defaults $model]
        }
    }
    error "$path: $subcircuit has no PSP device"
}

# devices and wiring capacitors of one subcircuit
proc capacitance_hand::netlist {path cell} {
    set lines [logical_lines [read_text $path]]
    set start [lsearch -regexp $lines "^\\.subckt\\s+$cell\\s"]
    if {$start < 0} {
        error "$path: no .subckt $cell"
    }
    set devices {}
    set capacitors {}
    foreach line [lrange $lines [expr {$start + 1}] end] {
        if {[regexp -nocase {^\.ends} $line]} {
            return [list $devices $capacitors]
        }
        set words [regexp -inline -all {\S+} $line]
        switch -glob -- [string toupper [string index $line 0]] {
            X {
                if {[llength $words] < 6} {
                    error "$path: device line '$line' is short"
                }
                lassign $words name drain gate source bulk model
                set values [dict create]
                foreach word [lrange $words 6 end] {
                    if {![regexp {^(\w+)=(\S+)$} $word -> key value] || [catch {number $value} parsed]} {
                        error "$path: $name has an unreadable parameter '$word'"
                    }
                    dict set values [string tolower $key] $parsed
                }
                lappend devices [dict create name $name drain $drain gate $gate \
                    source $source bulk $bulk model $model values $values]
            }
            C {
                if {[llength $words] != 4 || [catch {number [lindex $words 3]} farads]} {
                    error "$path: capacitor line '$line' is unreadable"
                }
                lappend capacitors [list [lindex $words 1] [lindex $words 2] $farads]
            }
        }
    }
    error "$path: $cell has no .ends"
}

# JUNCAP2 bottom, STI-edge and gate-edge parts at the device temperature
proc capacitance_hand::junction_parts {model bindings temperature} {
    variable boltzmann
    variable charge
    variable kelvin

    if {[model_value $model swjuncap $bindings] != 3} {
        error "only swjuncap 3 is handled"
    }
    set reference_kelvin [expr {$kelvin + [model_value $model trj $bindings]}]
    set device_kelvin [expr {$kelvin + $temperature + [model_value $model dta $bindings]}]
    set ratio [expr {$device_kelvin / $reference_kelvin}]
    set thermal_reference [expr {$boltzmann / $charge * $reference_kelvin}]
    set thermal [expr {$boltzmann / $charge * $device_kelvin}]
    set gap_reference [expr {-7.02e-4 * $reference_kelvin ** 2 / (1108.0 + $reference_kelvin)}]
    set gap_device [expr {-7.02e-4 * $device_kelvin ** 2 / (1108.0 + $device_kelvin)}]

    # the built-in voltage follows the band gap, held above 50 mV, and the zero-bias capacitance follows it
    set parts [dict create]
    foreach part {bot sti gat} {
        set gap [model_value $model phig$part $bindings]
        set built_in [model_value $model vbir$part $bindings]
        set grading [model_value $model p$part $bindings]
        set zero_bias [model_value $model cjor$part $bindings]

        set factor [expr {$ratio ** 1.5 * exp(0.5 * (($gap + $gap_reference) / $thermal_reference \
            - ($gap + $gap_device) / $thermal))}]
        set unlimited [expr {$built_in * $ratio - 2.0 * $thermal * log($factor)}]
        set potential [expr {$unlimited + $thermal * log(1.0 + exp((0.05 - $unlimited) / $thermal))}]
        dict set parts $part [dict create \
            cjo [expr {$zero_bias * ($built_in / $potential) ** $grading}] \
            vbi $potential grading $grading]
    }
    return $parts
}

# depletion charge per unit area or length at junction voltage v (negative in reverse)
proc capacitance_hand::junction_charge {part v} {
    dict with part {
        return [expr {$cjo * $vbi / (1.0 - $grading) * (1.0 - (1.0 - $v / $vbi) ** (1.0 - $grading))}]
    }
}

# effective widths and lengths of the PSP CV model
proc capacitance_hand::geometry {model bindings} {
    if {[model_value $model swgeo $bindings] != 1} {
        error "only swgeo 1 is handled"
    }
    set width [dict get $bindings w]
    set length [dict get $bindings l]
    set inverse_length [expr {1e-6 / $length}]
    set inverse_width [expr {1e-6 / $width}]
    foreach name {lvaro lvarl lvarw wvaro wvarl wvarw lap wot dlq dwq} {
        set $name [model_value $model $name $bindings]
    }
    set length_variation [expr {$lvaro * (1.0 + $lvarl * $inverse_length) * (1.0 + $lvarw * $inverse_width)}]
    set width_variation [expr {$wvaro * (1.0 + $wvarl * $inverse_length) * (1.0 + $wvarw * $inverse_width)}]
    return [dict create \
        width [expr {max($width + $width_variation - 2.0 * $wot, 1e-9)}] \
        cv_length [expr {max($length + $length_variation - 2.0 * $lap + $dlq, 1e-9)}] \
        cv_width [expr {max($width + $width_variation - 2.0 * $wot + $dwq, 1e-9)}] \
        fringe_width [expr {max($width + $width_variation + $dwq, 1e-9)}]]
}

# two-terminal elements of one device: junctions, overlaps with fringe, channel
proc capacitance_hand::device_elements {device model bindings temperature} {
    variable permittivity

    set geometry [geometry $model $bindings]
    set parts [junction_parts $model $bindings $temperature]
    set polarity [model_value $model type $bindings]

    set epsilon [expr {$permittivity * [model_value $model epsroxo $bindings]}]
    # DLQ leaves a CV length far below the drawn one, and Cox*W*L with drawn sizes would be
    # several times the kit's gate charge
    set channel [expr {$epsilon * [dict get $geometry cv_width] * [dict get $geometry cv_length] \
        / [model_value $model toxo $bindings]}]
    set overlap [expr {$epsilon * [dict get $geometry cv_width] * [model_value $model lov $bindings] \
        / [model_value $model toxovo $bindings]}]
    set fringe [expr {[model_value $model cfrw $bindings] * [dict get $geometry fringe_width] / 1e-6}]

    set gate [dict get $device gate]
    set bulk [dict get $device bulk]
    set elements {}
    foreach {side area perimeter} {source as ps drain ad pd} {
        set net [dict get $device $side]
        set values [dict get $device values]
        foreach key [list $area $perimeter] {
            if {![dict exists $values $key]} {
                error "[dict get $device name] has no $key"
            }
        }

        # swjuncap 3 takes the gate side out of the perimeter and rates it as gate edge
        set sizes [dict create \
            bot [dict get $values $area] \
            sti [expr {max([dict get $values $perimeter] - [dict get $geometry width], 0.0)}] \
            gat [dict get $geometry width]]
        if {$polarity > 0} {
            lappend elements [list junction $bulk $net $parts $sizes]
        } else {
            lappend elements [list junction $net $bulk $parts $sizes]
        }
        lappend elements [list linear $gate $net [expr {$overlap + $fringe}]]
    }
    # the channel forms only past threshold, near mid-swing, so half the oxide capacitance is taken
    lappend elements [list channel $gate [dict get $device source] [expr {0.5 * $channel}] \
        [dict get $device drain] $polarity]
    return $elements
}

# charge on the plate at net "from" of one element, for the given net voltages
proc capacitance_hand::plate_charge {element from voltages vdd} {
    set kind [lindex $element 0]
    set a [lindex $element 1]
    set b [lindex $element 2]
    set sign [expr {$from eq $a ? 1.0 : -1.0}]
    set difference [expr {[dict get $voltages $a] - [dict get $voltages $b]}]
    switch -- $kind {
        linear {
            return [expr {$sign * [lindex $element 3] * $difference}]
        }
        junction {
            lassign [lrange $element 3 4] parts sizes
            set total 0.0
            dict for {part size} $sizes {
                set total [expr {$total + $size * [junction_charge [dict get $parts $part] $difference]}]
            }
            return [expr {$sign * $total}]
        }
        channel {
            # no channel in a state where the device is off
            lassign [lrange $element 3 5] capacitance drain polarity
            set gate_voltage [dict get $voltages $a]
            set source_voltage [dict get $voltages $b]
            set drain_voltage [dict get $voltages $drain]
            if {$polarity > 0} {
                set drive [expr {$gate_voltage - min($source_voltage, $drain_voltage)}]
            } else {
                set drive [expr {max($source_voltage, $drain_voltage) - $gate_voltage}]
            }
            if {$drive < 0.5 * $vdd} {
                return 0.0
            }
            return [expr {$sign * $capacitance * $difference}]
        }
    }
}

# kit section, supply and temperature of each corner in the limits file
proc capacitance_hand::corners {limits} {
    set corners [dict create]
    set inside 0
    set current [dict create]
    foreach line [split [read_text $limits] \n] {
        set line [string trim $line]
        if {[string match {\[*\]} $line]} {
            set inside [expr {$line eq {[[corner]]}}]
            set current [dict create]
            continue
        }
        if {!$inside || ![regexp {^(\w+)\s*=\s*"?([^"]*)"?$} $line -> key value]} {
            continue
        }
        dict set current $key $value
        if {[dict exists $current name] && [dict exists $current process] \
                && [dict exists $current vdd] && [dict exists $current temp]} {
            dict set corners [dict get $current name] [dict create \
                section mos_[dict get $current process] \
                vdd [number [dict get $current vdd]] temperature [number [dict get $current temp]]]
        }
    }
    if {[dict size $corners] == 0} {
        error "$limits: no corner"
    }
    return $corners
}

# capacitance of one input in a Liberty fragment, in fF
proc capacitance_hand::liberty_capacitance {path pin} {
    set text [read_text $path]
    if {![regexp "pin\\s*\\(\\s*$pin\\s*\\)\\s*\\{(\[^\}\]*)\\}" $text -> body]} {
        error "$path: no pin ($pin)"
    }
    if {![regexp {\mcapacitance\s*:\s*([^;\s]+)\s*;} $body -> value]} {
        error "$path: pin ($pin) has no capacitance"
    }
    if {![string is double -strict $value]} {
        error "$path: pin ($pin) has the capacitance '$value'"
    }
    return [expr {$value * 1e3}]
}

# larger of rise and fall for one pin and state in a characteriser table, in fF
proc capacitance_hand::table_capacitance {path pin state} {
    set lines [split [string trimright [read_text $path] \n] \n]
    if {[lindex $lines 0] ne "pin\tstate\trise_ff\tfall_ff"} {
        error "$path: header is '[lindex $lines 0]'"
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[llength $fields] != 4} {
            error "$path: row '$line' has [llength $fields] fields"
        }
        lassign $fields row_pin row_state rise fall
        if {$row_pin ne $pin || $row_state ne $state} {
            continue
        }
        if {![string is double -strict $rise] || ![string is double -strict $fall]} {
            error "$path: row '$line' is not numeric"
        }
        return [expr {max($rise, $fall)}]
    }
    error "$path: no row for $pin in state $state"
}

# characterised over hand within 0.75 to 1.33, which still fails a factor of two either way
proc capacitance_hand::agrees {hand characterised} {
    if {$hand <= 0.0 || $characterised <= 0.0} {
        return 0
    }
    set ratio [expr {double($characterised) / $hand}]
    return [expr {$ratio >= 0.75 && $ratio <= 1.33}]
}

proc capacitance_hand::gdi_data_pin {kit_root netlist corner_section vdd temperature state} {
    set files [model_files $kit_root]
    set corner [corner_parameters [dict get $files corner] $corner_section]
    lassign [netlist $netlist ns_mux2i_gdi_1] devices capacitors

    # the internal node is the far side of the PMOS that A0 feeds
    set pass ""
    foreach device $devices {
        if {[string match *pmos* [dict get $device model]] \
                && "A0" in [list [dict get $device source] [dict get $device drain]]} {
            set pass $device
        }
    }
    if {$pass eq ""} {
        error "$netlist: no PMOS on A0"
    }
    set node [expr {[dict get $pass source] eq "A0" ? [dict get $pass drain] : [dict get $pass source]}]

    # net voltages before and after the ramp
    # the node starts at 0 V as after a long rest, not near the PMOS threshold where a fall leaves it
    switch -- $state {
        S=0 {
            set start [dict create S 0.0 A0 0.0 $node 0.0 Y $vdd]
            set end [dict create S 0.0 A0 $vdd $node $vdd Y 0.0]
            set driven [list A0 $node]
        }
        S=1 {
            set start [dict create S $vdd A0 0.0 $node 0.0 Y $vdd]
            set end [dict create S $vdd A0 $vdd $node 0.0 Y $vdd]
            set driven [list A0]
        }
        default {
            error "state '$state' is not S=0 or S=1"
        }
    }
    foreach voltages {start end} {
        dict set $voltages A1 0.0
        dict set $voltages VDD $vdd
        dict set $voltages VSS 0.0
    }

    # wiring, then devices
    set elements {}
    foreach capacitor $capacitors {
        lappend elements [list linear {*}$capacitor]
    }
    set models [dict create]
    foreach device $devices {
        set subcircuit [dict get $device model]
        if {![dict exists $models $subcircuit]} {
            lassign [device_defaults [dict get $files devices] $subcircuit] defaults name
            dict set models $subcircuit [list $defaults \
                [model_parameters [dict get $files parameters] $name]]
        }
        lassign [dict get $models $subcircuit] defaults model
        set bindings [dict merge $corner $defaults [dict get $device values]]
        lappend elements {*}[device_elements $device $model $bindings $temperature]
    }

    # charge into the driven nets, which averages every junction over its own swing
    set delivered 0.0
    foreach element $elements {
        set a [lindex $element 1]
        set b [lindex $element 2]
        foreach net [list $a $b] {
            if {![dict exists $start $net]} {
                error "$netlist: net $net is not one of the cell's"
            }
        }
        if {($a in $driven) == ($b in $driven)} {
            continue
        }
        set from [expr {$a in $driven ? $a : $b}]
        set delivered [expr {$delivered + [plate_charge $element $from $end $vdd] \
            - [plate_charge $element $from $start $vdd]}]
    }
    return [expr {$delivered / $vdd * 1e15}]
}
