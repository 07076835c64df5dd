namespace eval liberty_reader {
    variable tokens
    variable position
    variable file
}

proc liberty_reader::read_text {path} {
    if {![file isfile $path]} {
        error "$path: missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# tokens as kind, text and line; comments and line continuations are dropped
proc liberty_reader::tokenize {path text} {
    set pattern {/\*(?:[^*]|\*+[^*/])*\*+/|/\*|"(?:[^"\n\\]|\\\r?\n)*"|"|\\\r?\n|[(){};:,]|[^\s(){};:,"\\/][^\s(){};:,"\\]*|\S}
    set found {}
    set line 1
    set previous 0
    foreach match [regexp -all -indices -inline $pattern $text] {
        lassign $match first last
        incr line [regexp -all \n [string range $text $previous [expr {$first - 1}]]]
        set previous $first
        set word [string range $text $first $last]
        switch -regexp -- $word {
            {^/\*.*\*/$} - {^\\\r?\n$} {
                continue
            }
            {^/\*$} {
                error "$path:$line: comment is not closed"
            }
            {^"$} {
                error "$path:$line: string is not closed"
            }
            {^"} {
                lappend found [list string [string range $word 1 end-1] $line]
            }
            {^[(){};:,]$} {
                lappend found [list $word $word $line]
            }
            {^[^\s(){};:,"\\]+$} {
                lappend found [list word $word $line]
            }
            default {
                error "$path:$line: unexpected '$word'"
            }
        }
    }
    return $found
}

proc liberty_reader::peek {} {
    variable tokens
    variable position
    lindex $tokens $position
}

proc liberty_reader::next {} {
    variable tokens
    variable position
    set token [lindex $tokens $position]
    incr position
    return $token
}

proc liberty_reader::where {token} {
    variable file
    variable tokens
    if {$token eq ""} {
        return "$file:[lindex $tokens end 2]: at the end"
    }
    return "$file:[lindex $token 2]"
}

# a Liberty file as nested groups: type, name, line, attributes, complex and groups
proc liberty_reader::parse {path} {
    variable tokens
    variable position
    variable file
    set file $path
    set tokens [tokenize $path [read_text $path]]
    set position 0
    if {[llength $tokens] == 0} {
        error "$path: empty"
    }
    set top [statements ""]
    if {[llength [dict get $top groups]] != 1
            || [dict get [lindex [dict get $top groups] 0] type] ne "library"} {
        error "$path: holds no single library group"
    }
    return [lindex [dict get $top groups] 0]
}

proc liberty_reader::statements {opening} {
    set body [dict create attributes {} complex {} groups {}]
    while 1 {
        set token [next]
        if {$token eq ""} {
            if {$opening ne ""} {
                lassign $opening type name
                error "[where $opening]: group $type ($name) is not closed"
            }
            return $body
        }
        lassign $token kind text
        if {$kind eq "\}"} {
            if {$opening eq ""} {
                error "[where $token]: '\}' closes no group"
            }
            return $body
        }
        if {$kind ni {word string}} {
            error "[where $token]: unexpected '$text'"
        }
        set key $text
        set following [next]
        switch -- [lindex $following 0] {
            ":" {
                set words {}
                while {[lindex [peek] 0] in {word string}} {
                    lappend words [lindex [next] 1]
                }
                set end [next]
                if {[lindex $end 0] ne ";" || [llength $words] == 0} {
                    error "[where $following]: attribute $key has no value ending in ';'"
                }
                dict set body attributes $key [join $words " "]
            }
            "(" {
                set arguments {}
                while 1 {
                    set item [next]
                    switch -- [lindex $item 0] {
                        word - string {
                            lappend arguments [lindex $item 1]
                        }
                        "," {}
                        ")" {
                            break
                        }
                        default {
                            error "[where $following]: $key ( is not closed by ')'"
                        }
                    }
                }
                set end [next]
                switch -- [lindex $end 0] {
                    ";" {
                        dict set body complex $key $arguments
                    }
                    "\{" {
                        set group [statements [list $key [join $arguments ", "] [lindex $token 2]]]
                        dict set group type $key
                        dict set group name [join $arguments ", "]
                        dict set group line [lindex $token 2]
                        dict lappend body groups $group
                    }
                    default {
                        error "[where $following]: $key (...) is followed by neither ';' nor '\{'"
                    }
                }
            }
            default {
                error "[where $token]: '$key' is followed by neither ':' nor '('"
            }
        }
    }
}

proc liberty_reader::children {group type {name ""}} {
    set found {}
    foreach child [dict get $group groups] {
        if {[dict get $child type] eq $type && ($name eq "" || [dict get $child name] eq $name)} {
            lappend found $child
        }
    }
    return $found
}

proc liberty_reader::attribute {group key {default ""}} {
    if {[dict exists $group attributes $key]} {
        return [dict get $group attributes $key]
    }
    return $default
}
