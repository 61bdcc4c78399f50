# Liberty reader

namespace eval libread {}

# tokens of a Liberty text: words, strings and punctuation, each with its line
proc libread::tokens {text} {
    set text [string map [list "\\\r\n" " " "\\\n" " "] $text]
    set result {}
    set line 1
    set length [string length $text]
    set index 0
    while {$index < $length} {
        set char [string index $text $index]
        if {$char eq "\n"} {
            incr line
            incr index
        } elseif {[string is space $char]} {
            incr index
        } elseif {[string range $text $index $index+1] eq "/*"} {
            set end [string first "*/" $text $index+2]
            if {$end < 0} {
                error "libread: line $line: comment is not closed"
            }
            incr line [regexp -all "\n" [string range $text $index $end]]
            set index [expr {$end + 2}]
        } elseif {$char eq "\""} {
            set end [string first "\"" $text $index+1]
            if {$end < 0} {
                error "libread: line $line: string is not closed"
            }
            lappend result [list string [string range $text $index+1 $end-1] $line]
            incr line [regexp -all "\n" [string range $text $index $end]]
            set index [expr {$end + 1}]
        } elseif {$char in {( ) \{ \} : ; ,}} {
            lappend result [list punct $char $line]
            incr index
        } elseif {[regexp -start $index {\A[A-Za-z0-9_.+\-!&|^']+} $text word]} {
            lappend result [list word $word $line]
            incr index [string length $word]
        } else {
            error "libread: line $line: cannot read '$char'"
        }
    }
    return $result
}

# parse a Liberty text into a tree of groups
# a group is {group NAME ARGS CHILDREN}; an attribute is {attr NAME VALUE} or {complex NAME ARGS}
proc libread::parse {text} {
    set tokens [libread::tokens $text]
    set position 0
    set result [libread::statements $tokens position 0]
    if {$position != [llength $tokens]} {
        error "libread: line [lindex $tokens $position 2]: text after the last group"
    }
    if {[llength $result] != 1 || [lindex $result 0 0] ne "group" || [lindex $result 0 1] ne "library"} {
        error "libread: the text is not one library group"
    }
    return [lindex $result 0]
}

proc libread::expect {tokens positionName what} {
    upvar 1 $positionName position
    set token [lindex $tokens $position]
    if {$token eq ""} {
        error "libread: the text ends where '$what' is expected"
    }
    if {[lindex $token 0] ne "punct" || [lindex $token 1] ne $what} {
        error "libread: line [lindex $token 2]: '$what' expected, found '[lindex $token 1]'"
    }
    incr position
}

proc libread::statements {tokens positionName depth} {
    upvar 1 $positionName position
    set result {}
    while {$position < [llength $tokens]} {
        set token [lindex $tokens $position]
        if {[lindex $token 0] eq "punct" && [lindex $token 1] eq "\}"} {
            if {$depth == 0} {
                error "libread: line [lindex $token 2]: '\}' without its group"
            }
            return $result
        }
        if {[lindex $token 0] ne "word"} {
            error "libread: line [lindex $token 2]: a name is expected, found '[lindex $token 1]'"
        }
        set name [lindex $token 1]
        incr position
        set next [lindex $tokens $position]
        if {[lindex $next 1] eq ":"} {
            incr position
            set value [lindex $tokens $position]
            if {[lindex $value 0] ni {word string}} {
                error "libread: line [lindex $next 2]: $name has no value"
            }
            incr position
            libread::expect $tokens position ";"
            lappend result [list attr $name [lindex $value 1]]
        } elseif {[lindex $next 1] eq "("} {
            incr position
            set arguments {}
            while {1} {
                set argument [lindex $tokens $position]
                if {$argument eq ""} {
                    error "libread: the text ends inside the arguments of $name"
                }
                if {[lindex $argument 1] eq ")" && [lindex $argument 0] eq "punct"} {
                    incr position
                    break
                }
                if {[lindex $argument 0] eq "punct" && [lindex $argument 1] ne ","} {
                    error "libread: line [lindex $argument 2]: cannot read '[lindex $argument 1]' in $name"
                }
                if {[lindex $argument 0] ne "punct"} {
                    lappend arguments [lindex $argument 1]
                }
                incr position
            }
            set after [lindex $tokens $position]
            if {[lindex $after 1] eq "\{"} {
                incr position
                set children [libread::statements $tokens position [expr {$depth + 1}]]
                libread::expect $tokens position "\}"
                lappend result [list group $name $arguments $children]
            } else {
                libread::expect $tokens position ";"
                lappend result [list complex $name $arguments]
            }
        } else {
            error "libread: line [lindex $token 2]: cannot read the statement $name"
        }
    }
    if {$depth > 0} {
        error "libread: the text ends inside a group"
    }
    return $result
}

# children of a group that are groups of one kind
proc libread::groups {group kind} {
    set result {}
    foreach child [lindex $group 3] {
        if {[lindex $child 0] eq "group" && [lindex $child 1] eq $kind} {
            lappend result $child
        }
    }
    return $result
}

# value of a simple attribute of a group, or the default when it has none
proc libread::attribute {group name args} {
    foreach child [lindex $group 3] {
        if {[lindex $child 0] eq "attr" && [lindex $child 1] eq $name} {
            return [lindex $child 2]
        }
    }
    if {[llength $args]} {
        return [lindex $args 0]
    }
    error "libread: [lindex $group 1] [lindex $group 2] has no $name"
}

# values of a table group as a list of rows of numbers
proc libread::table {group} {
    foreach child [lindex $group 3] {
        if {[lindex $child 0] eq "complex" && [lindex $child 1] eq "values"} {
            set rows {}
            foreach row [lindex $child 2] {
                set numbers {}
                foreach value [split $row ,] {
                    set value [string trim $value]
                    if {![string is double -strict $value]} {
                        error "libread: [lindex $group 1] holds '$value', not a number"
                    }
                    lappend numbers $value
                }
                lappend rows $numbers
            }
            return $rows
        }
    }
    error "libread: [lindex $group 1] has no values"
}
