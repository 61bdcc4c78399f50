# Characterisation corners

namespace eval corners {
    variable kit ihp-sg13g2
    variable processes {tt ss ff sf fs}
}

# read every [[corner]] table of a signoff limits file
proc corners::read_file {path} {
    if {![file readable $path]} {
        error "corners: cannot read $path"
    }
    set in [open $path]
    set lines [split [read $in] \n]
    close $in

    set result {}
    set inside 0
    set section ""
    set file_kit ""
    set current {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim [regsub {#.*$} $line ""]]
        if {$text eq ""} {
            continue
        }
        if {[regexp {^\[\[?[A-Za-z_.]+\]\]?$} $text]} {
            if {$inside} {
                lappend result [corners::checked $current $path]
            }
            set inside [expr {$text eq "\[\[corner\]\]"}]
            set section $text
            set current {}
            continue
        }

        # the kit, at the top of the file
        if {$section eq "" && [regexp {^kit\s*=\s*"([^"]*)"$} $text -> file_kit]} {
            continue
        }
        if {!$inside} {
            continue
        }

        # key = value inside a corner table
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            error "corners: $path:$number: cannot read '$line'"
        }
        set value [string trim $value]
        if {[regexp {^"([^"]*)"$} $value -> inner]} {
            set value $inner
        } elseif {![string is double -strict $value]} {
            error "corners: $path:$number: $key is neither a string nor a number"
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend result [corners::checked $current $path]
    }
    variable kit
    if {$file_kit ne $kit} {
        error "corners: $path is for kit '$file_kit', and only $kit models are known"
    }
    return $result
}

# a corner needs its name, process, supply and temperature
proc corners::checked {corner path} {
    variable processes
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "corners: $path: a corner has no $key"
        }
    }
    if {[dict get $corner process] ni $processes} {
        error "corners: $path: unknown process '[dict get $corner process]'"
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "corners: $path: $key of [dict get $corner name] is not a number"
        }
    }
    if {[dict get $corner vdd] <= 0} {
        error "corners: $path: vdd of [dict get $corner name] is not positive"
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

# print the corner names of a limits file, for make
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
