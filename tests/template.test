# Template rule check tests

package require tcltest
namespace import -force tcltest::*

source [file join $root template check.tcl]
source [file join $root tests cases template_limits.tcl]
set template_file [file join $root template template.tcl]

# copy the template with one number changed
proc template_with {name value} {
    set in [open $::template_file]
    set text [read $in]
    close $in
    set count [regsub -line "^(\\s*variable\\s+$name\\s+)\\S+" $text "\\1$value" text]
    if {$count != 1} {
        error "template has no number $name"
    }
    set path [file join $::work template_${name}_$value.tcl]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

proc rule_status {path rule} {
    foreach result [template_check::evaluate $path ihp-sg13g2] {
        if {[lindex $result 0] eq $rule} {
            return [lindex $result 2]
        }
    }
    error "no rule $rule"
}

proc run_check {args} {
    set script [file join $::root template check.tcl]
    set status [catch {exec tclsh $script {*}$args 2>@1} output options]
    if {$status == 0} {
        return [list 0 $output]
    }
    return [list [lindex [dict get $options -errorcode] 2] $output]
}

test template-1.0 {the committed template meets every rule} -body {
    lindex [run_check] 0
} -result 0

test template-1.1 {every rule has a limit pair} -body {
    set missing {}
    foreach {name rule left relation right} $template_check::rules {
        if {[lsearch -exact [dict keys $template_limits] $name] < 0} {
            lappend missing $name
        }
    }
    set missing
} -result {}

foreach {rule name inside past} $template_limits {
    test template-2.$rule.inside "$rule holds with $name = $inside" -body {
        rule_status [template_with $name $inside] $rule
    } -result pass
    test template-2.$rule.past "$rule fails with $name = $past" -body {
        rule_status [template_with $name $past] $rule
    } -result fail
}

test template-3.0 {a value just past a limit fails the command} -body {
    set result [run_check -template [template_with nwell_overhang 0.20]]
    list [lindex $result 0] [regexp {fail nwell_side} [lindex $result 1]]
} -result {1 1}

test template-3.1 {a missing template file fails} -body {
    set result [run_check -template [file join [temporaryDirectory] absent.tcl]]
    list [lindex $result 0] [regexp {missing} [lindex $result 1]]
} -result {1 1}

test template-3.2 {a garbled template file fails} -body {
    set path [makeFile "namespace eval template \{\n    variable track 0.42\n" garbled.tcl]
    set result [run_check -template $path]
    list [lindex $result 0] [regexp {does not load} [lindex $result 1]]
} -result {1 1}

test template-3.3 {a template with a number that is not a number fails} -body {
    set result [run_check -template [template_with rail_width wide]]
    lindex $result 0
} -result 1

test template-3.4 {a template that lacks a number fails} -body {
    set in [open $template_file]
    set text [read $in]
    close $in
    regsub -line {^\s*variable\s+psd_top\s+\S+$} $text {} text
    set result [run_check -template [makeFile $text no_psd_top.tcl]]
    list [lindex $result 0] [regexp {psd_top} [lindex $result 1]]
} -result {1 1}

test template-3.5 {an unknown kit fails} -body {
    set result [run_check -kit nokit]
    list [lindex $result 0] [regexp {no rule values for kit nokit} [lindex $result 1]]
} -result {1 1}

cleanupTests
