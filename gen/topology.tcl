namespace eval topology {}

# the rows of cells/topology.tsv as a dict of dicts keyed by cell
proc topology::rows {file} {
    if {![file isfile $file]} {
        error "$file: missing"
    }
    set channel [open $file r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set header [split [lindex $lines 0] \t]
    set rows [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line \t]
        if {[llength $fields] != [llength $header]} {
            error "$file: line $number has [llength $fields] fields, not [llength $header]"
        }
        set row [dict create]
        foreach key $header value $fields {
            dict set row $key $value
        }
        dict set rows [dict get $row cell] $row
    }
    return $rows
}

proc topology::row {file cell} {
    set rows [rows $file]
    if {![dict exists $rows $cell]} {
        error "$file: no row for $cell"
    }
    return [dict get $rows $cell]
}

# device widths in um, as name value pairs
proc topology::sizes {file cell} {
    set sizes {}
    set text [dict get [row $file $cell] sizes]
    if {$text eq "-"} {
        return {}
    }
    foreach item $text {
        if {![regexp {^([a-z0-9_]+)=([0-9.]+)$} $item -> name value] || ![string is double -strict $value]} {
            error "$file: $cell: size '$item' is not name=width"
        }
        lappend sizes $name $value
    }
    return $sizes
}

# the words of each line of a SPICE file, continuation lines joined
proc topology::lines {file} {
    if {![file isfile $file]} {
        error "$file: missing"
    }
    set channel [open $file r]
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    lmap line [split $text \n] {regexp -all -inline {\S+} $line}
}

# sg13 device lines inside one .subckt of a SPICE file
proc topology::devices {file cell} {
    set inside 0
    set found 0
    set devices {}
    foreach words [lines $file] {
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt" && [lindex $words 1] eq $cell} {
            set inside 1
            set found 1
        } elseif {$inside && $first eq ".ends"} {
            return $devices
        } elseif {$inside && [string index $first 0] in {x m}} {
            set models [lsearch -all -inline -regexp $words {^sg13_(lv|hv)_(nmos|pmos)$}]
            if {[llength $models] == 1} {
                lappend devices $words
            }
        }
    }
    if {!$found} {
        error "$file: no .subckt $cell"
    }
    error "$file: .subckt $cell has no .ends"
}

# a device with its fingers in parallel counts once, as signoff's lvs merges them: Magic
# extracts each finger of an ng=2 device on its own, with source and drain in either order
proc topology::device_count {file cell} {
    set devices [dict create]
    foreach words [devices $file $cell] {
        set model [lsearch -inline -regexp $words {^sg13_(lv|hv)_(nmos|pmos)$}]
        if {[lsearch -exact $words $model] != 5} {
            error "$file: $cell: device [lindex $words 0] does not give drain, gate, source and bulk before its model"
        }
        lassign [lrange $words 1 4] drain gate source bulk
        dict set devices [list $model $gate $bulk [lsort [list $drain $source]] [length $file $cell $words]] 1
    }
    return [dict size $devices]
}

# gate length of one device line, in um
proc topology::length {file cell words} {
    set parameter [lsearch -inline -regexp $words {^[lL]=}]
    if {![regexp {^[lL]=([0-9.]+(?:[eE][-+]?[0-9]+)?)(u?)$} $parameter -> value micro]
            || ![string is double -strict $value]} {
        error "$file: $cell: device [lindex $words 0] has no gate length l= in um or m"
    }
    return [expr {$micro eq "u" ? double($value) : $value * 1e6}]
}

# gate length of every device of one .subckt, in um
proc topology::lengths {file cell} {
    lmap words [devices $file $cell] {length $file $cell $words}
}

# the schematic's and the extracted netlist's device counts against the topology table
proc topology::check {table cell schematic extracted} {
    set row [row $table $cell]
    set expected [dict get $row devices]
    if {![string is integer -strict $expected]} {
        error "$table: $cell: device count '$expected' is not a whole number"
    }
    foreach {what file} [list schematic $schematic extracted $extracted] {
        set count [device_count $file $cell]
        if {$count != $expected} {
            error "$cell: $what $file has $count devices, $table gives $expected"
        }
    }
    return $expected
}

# the port order of one .subckt
proc topology::ports {file cell} {
    foreach words [lines $file] {
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $cell} {
            return [lmap word [lrange $words 2 end] {if {[string match *=* $word]} break; set word}]
        }
    }
    error "$file: no .subckt $cell"
}
