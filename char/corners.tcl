# Characterisation corners

namespace eval corners {
    variable kit ihp-sg13g2
    variable processes {tt ss ff sf fs}
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# read every corner of a signoff configuration and of the files it includes
proc corners::read_file {path} {
    variable kit
    set merged [corners::gather $path {}]

    set file_kit [dict get $merged kit]
    if {$file_kit eq ""} {
        error "corners: neither $path nor a file it includes names the kit"
    }
    if {$file_kit ne $kit} {
        error "corners: $path is for kit '$file_kit', and only $kit models are known"
    }

    set result {}
    dict for {name table} [dict get $merged corners] {
        lappend result [corners::checked [dict get $table values] $path]
    }
    return $result
}

# merge the included files first, then the file's own corners over them
proc corners::gather {path parents} {
    variable root
    set normal [file normalize $path]
    if {$normal in $parents} {
        error "corners: $path includes itself"
    }
    set own [corners::parse $path]

    set merged [dict create kit "" kit_from "" corners {}]
    foreach included [dict get $own include] {
        set target [file join $root $included]
        if {![file readable $target]} {
            error "corners: $path includes $included, which cannot be read"
        }
        set merged [corners::merge $merged [corners::gather $target [linsert $parents end $normal]]]
    }
    return [corners::merge $merged $own]
}

# add the kit and corners of one file to those gathered so far
proc corners::merge {merged part} {
    set part_kit [dict get $part kit]
    if {$part_kit ne ""} {
        set known [dict get $merged kit]
        if {$known ne "" && $known ne $part_kit} {
            error "corners: [dict get $part kit_from] gives kit '$part_kit',\
                and [dict get $merged kit_from] gives kit '$known'"
        }
        dict set merged kit $part_kit
        dict set merged kit_from [dict get $part kit_from]
    }
    dict for {name table} [dict get $part corners] {
        set merged [corners::add $merged $table]
    }
    return $merged
}

# merge one corner table into the corner of the same name
proc corners::add {merged table} {
    set values [dict get $table values]
    if {![dict exists $values name]} {
        error "corners: [dict get $table at]: a corner has no name"
    }
    set name [dict get $values name]
    dict for {key value} $values {
        set from [dict get $table from $key]
        if {![dict exists $merged corners $name values $key]} {
            dict set merged corners $name values $key $value
            dict set merged corners $name from $key $from
            continue
        }
        set known [dict get $merged corners $name values $key]
        if {![corners::same $known $value]} {
            error "corners: $from: corner $name sets $key to '$value',\
                and [dict get $merged corners $name from $key] sets it to '$known'"
        }
    }
    return $merged
}

# numbers compare by value, everything else as text
proc corners::same {first second} {
    if {[string is double -strict $first] && [string is double -strict $second]} {
        return [expr {$first == $second}]
    }
    return [expr {$first eq $second}]
}

# read the include, the kit and the corner tables of one file
proc corners::parse {path} {
    if {![file readable $path]} {
        error "corners: cannot read $path"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in

    set include {}
    set file_kit ""
    set kit_from ""
    set tables {}
    set section ""
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        set line [lindex $lines $index]
        set at $path:[expr {$index + 1}]
        set text [corners::uncommented $line]
        if {$text eq ""} {
            continue
        }

        # table headers
        if {[regexp {^\[\[?[A-Za-z0-9_.-]+\]\]?$} $text]} {
            set section $text
            if {$section eq "\[\[corner\]\]"} {
                lappend tables [dict create at $at values {} from {}]
            }
            continue
        }

        # key = value, where an array may run over several lines
        set wanted [expr {$section eq "" || $section eq "\[\[corner\]\]"}]
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $text -> key value_text]} {
            if {$wanted} {
                error "corners: $at: cannot read '[string trim $line]'"
            }
            continue
        }
        while {[corners::open_brackets $value_text] > 0 && $index + 1 < $count} {
            incr index
            append value_text " " [corners::uncommented [lindex $lines $index]]
        }
        if {!$wanted} {
            continue
        }
        if {[catch {corners::value $value_text} value]} {
            error "corners: $at: cannot read '[string trim $line]': $value"
        }

        # top-level keys
        if {$section eq ""} {
            switch -- $key {
                include {
                    set include [expr {[string index $value_text 0] eq "\[" ? $value : [list $value]}]
                }
                kit {
                    set file_kit $value
                    set kit_from $at
                }
            }
            continue
        }

        # keys of the last corner table
        set table [lindex $tables end]
        if {[dict exists $table values $key]} {
            error "corners: $at: $key is given twice in one corner"
        }
        dict set table values $key $value
        dict set table from $key $at
        lset tables end $table
    }

    set part [dict create include $include kit $file_kit kit_from $kit_from corners {}]
    foreach table $tables {
        set part [corners::add $part $table]
    }
    return $part
}

# a line without its comment, leaving any # inside a string
proc corners::uncommented {line} {
    regexp {^(?:[^#"']|"(?:[^"\\]|\\.)*"|'[^']*')*} $line text
    return [string trim $text]
}

# brackets opened and not yet closed, outside strings
proc corners::open_brackets {text} {
    regsub -all {"(?:[^"\\]|\\.)*"|'[^']*'} $text "" bare
    return [expr {[regexp -all {[\[\{]} $bare] - [regexp -all {[\]\}]} $bare]}]
}

# one whole TOML value: a string, number, boolean, array or inline table
proc corners::value {text} {
    lassign [corners::take $text] value rest
    if {[string trim $rest] ne ""} {
        error "'[string trim $rest]' follows the value"
    }
    return $value
}

# read one value from the front of text and return it with the rest
proc corners::take {text} {
    set text [string trimleft $text]
    switch -- [string index $text 0] {
        "\"" {
            if {![regexp {^"((?:[^"\\]|\\.)*)"(.*)$} $text -> inner rest]} {
                error "a string is not closed"
            }
            return [list [subst -nocommands -novariables $inner] $rest]
        }
        "'" {
            if {![regexp {^'([^']*)'(.*)$} $text -> inner rest]} {
                error "a string is not closed"
            }
            return [list $inner $rest]
        }
        "\[" {
            set items {}
            set rest [string trimleft [string range $text 1 end]]
            while {[string index $rest 0] ne "\]"} {
                lassign [corners::take $rest] item rest
                lappend items $item
                set rest [string trimleft $rest]
                if {[string index $rest 0] eq ","} {
                    set rest [string trimleft [string range $rest 1 end]]
                } elseif {[string index $rest 0] ne "\]"} {
                    error "an array is not closed"
                }
            }
            return [list $items [string range $rest 1 end]]
        }
        "\{" {
            set table {}
            set rest [string trimleft [string range $text 1 end]]
            while {[string index $rest 0] ne "\}"} {
                if {![regexp {^([A-Za-z0-9_-]+)\s*=(.*)$} $rest -> key rest]} {
                    error "an inline table is not closed"
                }
                lassign [corners::take $rest] item rest
                dict set table $key $item
                set rest [string trimleft $rest]
                if {[string index $rest 0] eq ","} {
                    set rest [string trimleft [string range $rest 1 end]]
                } elseif {[string index $rest 0] ne "\}"} {
                    error "an inline table is not closed"
                }
            }
            return [list $table [string range $rest 1 end]]
        }
    }
    if {![regexp {^([^\s,\]\}]+)(.*)$} $text -> word rest]} {
        error "a value is missing"
    }
    set number [string map {_ ""} $word]
    if {$word in {true false} || [string is double -strict $number]} {
        return [list $number $rest]
    }
    error "'$word' is neither a string, a number nor true or false"
}

# a corner needs its name, process, supply and temperature
proc corners::checked {corner path} {
    variable processes
    set name [dict get $corner name]
    foreach key {process vdd temp} {
        if {![dict exists $corner $key]} {
            error "corners: $path: corner $name has no $key"
        }
    }
    if {[dict get $corner process] ni $processes} {
        error "corners: $path: unknown process '[dict get $corner process]'"
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "corners: $path: $key of $name is not a number"
        }
    }
    if {[dict get $corner vdd] <= 0} {
        error "corners: $path: vdd of $name is not positive"
    }
    return $corner
}

# one corner by name
proc corners::find {path name} {
    foreach corner [corners::read_file $path] {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "corners: no corner $name in $path"
}

# print the corner names of a signoff configuration, for make
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        foreach corner [corners::read_file [lindex $argv 0]] {
            puts [dict get $corner name]
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
