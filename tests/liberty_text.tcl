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
