# Evtrak own tests

package require tcltest


set tests_dir [file dirname [file normalize [info script]]]
set root [file dirname $tests_dir]
set scratch [file join $root build tests]
set work [file join $scratch work]
file delete -force $scratch
file mkdir $work [file join $scratch tmp]

tcltest::configure -testdir $tests_dir -tmpdir [file join $scratch tmp] -singleproc 1 -verbose pe
foreach {option value} $argv {
    tcltest::configure $option $value
}

# count over all files, because cleanupTests resets the counters of each one
set totals [dict create passed 0 failed 0 skipped 0]
set misses [dict create passed 0 failed 0 skipped 0]
set bucket totals
rename tcltest::cleanupTests tcltest::cleanupTests_file
proc tcltest::cleanupTests {args} {
    foreach key {Passed Failed Skipped} {
        dict incr ::$::bucket [string tolower $key] $tcltest::numTests($key)
    }
    uplevel 1 [list tcltest::cleanupTests_file {*}$args]
}

foreach file [lsort [glob -directory $tests_dir *.test]] {
    puts "== [file tail $file]"
    source $file
}

# run the listed misses, known failing cases that are kept and reported but do not fail the run
set bucket misses
foreach file [lsort [glob -nocomplain -directory [file join $tests_dir misses] *.test]] {
    puts "== misses/[file tail $file]"
    source $file
}

set passed  [dict get $totals passed]
set failed  [dict get $totals failed]
set skipped [dict get $totals skipped]
puts "$passed passed, $failed failed, $skipped skipped"
puts "listed misses: [dict get $misses failed] still failing, [dict get $misses passed] now passing, [dict get $misses skipped] skipped"
if {[dict get $misses passed] > 0} {
    puts "note: a listed miss now passes; move it to the tests it belongs with"
}
exit [expr {$failed > 0 || $passed == 0}]
