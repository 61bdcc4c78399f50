# Test helpers

# bound of a locked stress row, min or max
proc stress_limit {row key} {
    set in [open [file join $::root signoff stress.limits.toml]]
    set text [read $in]
    close $in
    set pattern "name = \"$row\"\[^\\\[\]*?\\n$key = (\[0-9.\]+)\\n"
    if {![regexp $pattern $text -> value]} {
        error "no $key for row $row in the locked limits"
    }
    return $value
}

# write columns as ngspice's wrdata does with wr_singlescale and wr_vecnames
proc write_wrdata {path names rows} {
    set out [open $path w]
    puts $out " [join [lmap name $names {format %-17s $name}] {}]"
    foreach row $rows {
        puts $out " [join [lmap value $row {format %-17.10e $value}] {}]"
    }
    close $out
    return $path
}
