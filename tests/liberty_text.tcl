proc read_text {path} {
    if {![file isfile $path]} {
        error "$path: missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc plain_number {text} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $text
}

# argument and body of every group NAME (ARGUMENT) { ... } in text, outermost first
proc groups {text name} {
    set found {}
    set start 0
    set pattern [string map [list NAME $name] {(?:^|[^A-Za-z0-9_])NAME\s*\(([^)]*)\)\s*\{}]
    while {[regexp -indices -start $start $pattern $text match argument]} {
        set open [expr {[lindex $match 1] + 1}]
        set index $open
        set depth 1
        while {$depth > 0} {
            if {$index >= [string length $text]} {
                error "group $name ([string range $text {*}$argument]) is not closed"
            }
            switch -- [string index $text $index] {
                "\{" {incr depth}
                "\}" {incr depth -1}
            }
            incr index
        }
        lappend found [string trim [string range $text {*}$argument] "\" "] \
            [string range $text $open [expr {$index - 2}]]
        set start $index
    }
    return $found
}

proc split_values {text} {
    lmap value [split $text ,] {string trim $value}
}

# a simple attribute of a group body, outside its inner groups
proc attribute {body name} {
    set depth 0
    set outer ""
    foreach character [split $body ""] {
        if {$character eq "\}"} {
            incr depth -1
        }
        if {$depth == 0} {
            append outer $character
        }
        if {$character eq "\{"} {
            incr depth
        }
    }
    if {[regexp "(?:^|\[;\\s\])$name\\s*:\\s*(\"\[^\"\]*\"|\[^;\\s\]+)\\s*;" $outer -> value]} {
        return [string trim $value \"]
    }
    return ""
}

# one table of a Liberty cell, with its indices
proc liberty_table {file cell pin related when name} {
    set text [read_text $file]
    set start [string first "cell ($cell)" $text]
    if {$start < 0} {
        error "$file: no cell $cell"
    }
    set end [string first "\n  cell (" $text [expr {$start + 1}]]
    set text [string range $text $start [expr {$end < 0 ? "end" : $end}]]
    foreach {name_found body} [groups $text pin] {
        if {$name_found ne $pin} continue
        foreach {unused timing} [groups $body timing] {
            if {[attribute $timing related_pin] ne $related || [attribute $timing when] ne $when} continue
            foreach {template table} [groups $timing $name] {
                regexp {index_1\s*\(\s*"([^"]*)"} $table -> index_1
                regexp {index_2\s*\(\s*"([^"]*)"} $table -> index_2
                regexp {values\s*\((.*)\)\s*;} $table -> values
                set rows [lmap {whole row} [regexp -all -inline {"([^"]*)"} $values] {split [string map {" " ""} $row] ,}]
                return [list [split [string map {" " ""} $index_1] ,] [split [string map {" " ""} $index_2] ,] $rows]
            }
        }
    }
    error "$file: $cell/$pin has no $name from $related when '$when'"
}

proc pin_capacitance {file cell pin attribute} {
    set text [read_text $file]
    set start [string first "cell ($cell)" $text]
    set end [string first "\n  cell (" $text [expr {$start + 1}]]
    set text [string range $text $start [expr {$end < 0 ? "end" : $end}]]
    foreach {name body} [groups $text pin] {
        if {$name eq $pin} {
            return [attribute $body $attribute]
        }
    }
    error "$file: no pin $pin"
}

# straight lines between the neighbouring index points in both directions
proc by_hand {table slew load} {
    lassign $table slews loads rows
    foreach {axis value} [list slews $slew loads $load] {
        set list [set $axis]
        for {set index 0} {$index < [llength $list] - 2 && [lindex $list $index+1] < $value} {incr index} {}
        set ${axis}_index $index
        set ${axis}_share [expr {($value - [lindex $list $index]) / ([lindex $list $index+1] - [lindex $list $index])}]
    }
    set row [lindex $rows $slews_index]
    set next [lindex $rows $slews_index+1]
    set low [expr {[lindex $row $loads_index] + $loads_share * ([lindex $row $loads_index+1] - [lindex $row $loads_index])}]
    set high [expr {[lindex $next $loads_index] + $loads_share * ([lindex $next $loads_index+1] - [lindex $next $loads_index])}]
    expr {$low + $slews_share * ($high - $low)}
}

proc close_to {reference value tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}
