# Reads the two columns that wrdata writes, time and current
proc trace {path} {
    set channel [open $path]
    set points {}
    while {[gets $channel line] >= 0} {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]]
            || ![string is double -strict [lindex $line 1]]} {
            fail "$path: unreadable line '$line'"
        }
        lappend points {*}$line
    }
    close $channel
    if {[llength $points] < 4} {
        fail "$path: no trace"
    }
    return $points
}

# Values of a trace at increasing TIMES, by straight lines between its points
proc resample {points times} {
    set values {}
    set k 0
    set last [expr {[llength $points] / 2 - 1}]
    foreach time $times {
        while {$k < $last - 1 && [lindex $points [expr {2 * $k + 2}]] < $time} {
            incr k
        }
        lassign [lrange $points [expr {2 * $k}] [expr {2 * $k + 3}]] t0 v0 t1 v1
        if {$time < $t0 || $time > $t1} {
            fail "the trace does not reach [format %.4g $time] s"
        }
        lappend values [expr {$t1 > $t0 ? $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0) : $v1}]
    }
    return $values
}
