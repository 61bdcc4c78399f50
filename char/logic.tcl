# Boolean functions and side states

namespace eval logic {}

# pin names of a function in Liberty syntax (! & | ^ and parentheses)
proc logic::names {function} {
    if {![regexp {^[A-Za-z0-9_!&|^() ]+$} $function] || [regexp {[&|^]\s*[&|^]} $function]} {
        error "logic: cannot read function '$function'"
    }
    set names {}
    foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $function] {
        if {$name ni $names} {
            lappend names $name
        }
    }
    if {![llength $names]} {
        error "logic: function '$function' names no pin"
    }
    return $names
}

# refuse ^ beside & or | at one depth, because Liberty and Tcl rank them differently
proc logic::check_precedence {function} {
    set depth 0
    set seen [dict create]
    foreach char [split $function ""] {
        switch -- $char {
            "(" { incr depth }
            ")" {
                dict unset seen $depth
                incr depth -1
                if {$depth < 0} {
                    error "logic: unbalanced parentheses in '$function'"
                }
            }
            "&" - "|" - "^" {
                set kind [expr {$char eq "^" ? "xor" : "andor"}]
                dict lappend seen $depth $kind
                if {[llength [lsort -unique [dict get $seen $depth]]] > 1} {
                    error "logic: '$function' mixes ^ with & or | without parentheses"
                }
            }
        }
    }
    if {$depth != 0} {
        error "logic: unbalanced parentheses in '$function'"
    }
}

# Tcl expression of a function, with each pin as a variable of the array "pin"
proc logic::expression {function} {
    logic::names $function
    logic::check_precedence $function
    set text [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $function {$pin(&)}]

    # check the syntax once, with every pin low
    foreach name [logic::names $function] {
        set pin($name) 0
    }
    if {[catch {expr $text} message]} {
        error "logic: cannot read function '$function'"
    }
    return $text
}

# value of a function for a dict of pin levels
proc logic::value {function levels} {
    set text [logic::expression $function]
    foreach name [logic::names $function] {
        if {![dict exists $levels $name]} {
            error "logic: no level for $name in '$function'"
        }
        set pin($name) [expr {[dict get $levels $name] ? 1 : 0}]
    }
    return [expr "(!!($text)) ? 1 : 0"]
}

# every assignment of levels to a list of pins
proc logic::vectors {pins} {
    set result [list [dict create]]
    foreach name $pins {
        set next {}
        foreach vector $result {
            lappend next [dict replace $vector $name 0] [dict replace $vector $name 1]
        }
        set result $next
    }
    return $result
}

# refuse a pin or a function that does not fit the inputs
proc logic::check_inputs {function pin inputs} {
    if {$pin ni $inputs} {
        error "logic: $pin is not an input"
    }
    foreach name [logic::names $function] {
        if {$name ni $inputs} {
            error "logic: function '$function' reads $name, which is not an input"
        }
    }
}

# side states in which a rising input switches the output, with the sense of each
# returns a list of {state sense}, sense positive_unate or negative_unate
proc logic::side_states {function pin inputs} {
    logic::check_inputs $function $pin $inputs
    set others [lsearch -all -inline -not -exact $inputs $pin]
    set result {}
    foreach state [logic::vectors $others] {
        set low  [logic::value $function [dict replace $state $pin 0]]
        set high [logic::value $function [dict replace $state $pin 1]]
        if {$low != $high} {
            lappend result [list $state [expr {$high ? "positive_unate" : "negative_unate"}]]
        }
    }
    return $result
}

# states of the other inputs in which a toggle of pin moves no output
# outputs is a dict of output to function, three_state one of output to the condition under
# which it floats; an output that floats at both levels of the pin does not move, and one
# that the pin turns on or off always does
proc logic::hidden_states {outputs pin inputs {three_state {}}} {
    if {![dict size $outputs]} {
        error "logic: no output to hold"
    }
    dict for {output function} $outputs {
        logic::check_inputs $function $pin $inputs
    }
    dict for {output condition} $three_state {
        if {![dict exists $outputs $output]} {
            error "logic: three-state condition of $output, which is not an output"
        }
        logic::check_inputs $condition $pin $inputs
    }
    set result {}
    foreach state [logic::vectors [lsearch -all -inline -not -exact $inputs $pin]] {
        set hidden 1
        dict for {output function} $outputs {
            set low [dict replace $state $pin 0]
            set high [dict replace $state $pin 1]
            if {[dict exists $three_state $output]} {
                set condition [dict get $three_state $output]
                set float_low [logic::value $condition $low]
                if {$float_low != [logic::value $condition $high]} {
                    set hidden 0
                    continue
                }
                if {$float_low} {
                    continue
                }
            }
            if {[logic::value $function $low] != [logic::value $function $high]} {
                set hidden 0
            }
        }
        if {$hidden} {
            lappend result $state
        }
    }
    return $result
}

# Liberty "when" of a side state, such as "S&!A1"
proc logic::when {state} {
    set terms {}
    foreach name [lsort [dict keys $state]] {
        lappend terms [expr {[dict get $state $name] ? $name : "!$name"}]
    }
    return [join $terms &]
}
