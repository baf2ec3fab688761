#!/usr/bin/env tclsh

# Each test file runs in its own tclsh, so one file's crash is counted as a
# failure and the others still run.
set directory [file dirname [file normalize [info script]]]
set passed 0
set failed 0

foreach path [lsort [glob -nocomplain -directory $directory *.test]] {
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
    } else {
        puts "[file tail $path]: no tcltest summary, counted as one failure"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
