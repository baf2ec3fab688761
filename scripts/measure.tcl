#!/usr/bin/env tclsh

package require math::complexnumbers

namespace eval measure {
    namespace import ::math::complexnumbers::*
    variable pi [expr {acos(-1)}]
}

# DATA FILES
# ngspice wrdata with wr_singlescale and wr_vecnames: one header line of names,
# then numbers. A complex vector takes two columns under the same name.

proc measure::read_table {path} {
    if {![file readable $path]} {
        error "cannot read '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set header {}
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {$header eq ""} {
            set header [regexp -all -inline {\S+} $line]
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != [llength $header]} {
            error "[file tail $path]:$number: [llength $fields] fields under a header of [llength $header]"
        }
        foreach field $fields {
            if {![string is double -strict $field] || [string match -nocase *n* $field]} {
                error "[file tail $path]:$number: '$field' is not a number"
            }
        }
        lappend rows $fields
    }
    if {$header eq ""} {
        error "[file tail $path]: empty file"
    }
    if {[llength $rows] == 0} {
        error "[file tail $path]: no data under the header"
    }
    return [list $header $rows]
}

proc measure::column {table index} {
    set values {}
    foreach row [lindex $table 1] {
        lappend values [expr {double([lindex $row $index])}]
    }
    return $values
}

# a complex vector as a list of {re im}
proc measure::complex_column {table name path} {
    set header [lindex $table 0]
    set first [lsearch -exact $header $name]
    if {$first < 1 || [lindex $header $first+1] ne $name} {
        error "[file tail $path]: no complex column '$name' (header: $header)"
    }
    set values {}
    foreach re [column $table $first] im [column $table [expr {$first + 1}]] {
        lappend values [complex $re $im]
    }
    return $values
}

# time and exactly one value column
proc measure::read_signal {path} {
    set table [read_table $path]
    set header [lindex $table 0]
    if {[llength $header] != 2} {
        error "[file tail $path]: expected a scale and one value column, found '$header'"
    }
    set times [column $table 0]
    check_ascending $times $path
    return [list $times [column $table 1]]
}

proc measure::check_ascending {scale path} {
    set previous {}
    foreach value $scale {
        if {$previous ne "" && $value <= $previous} {
            error "[file tail $path]: scale is not ascending at $value"
        }
        set previous $value
    }
}

# SIGNAL HELPERS

proc measure::interpolate {times values t} {
    set count [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t is outside the record"
    }
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $times $i] >= $t} {
            set t0 [lindex $times $i-1]
            set t1 [lindex $times $i]
            set v0 [lindex $values $i-1]
            set v1 [lindex $values $i]
            return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $values 0]
}

# The points of [start, stop], with both ends interpolated; NAME goes into the error.
proc measure::span {times values start stop {name ""}} {
    if {$start < [lindex $times 0] || $stop > [lindex $times end] || $stop <= $start} {
        error "window $start to $stop is outside the record[expr {$name eq "" ? "" : " of $name"}]"
    }
    set ts [list $start]
    set vs [list [interpolate $times $values $start]]
    foreach t $times v $values {
        if {$t > $start && $t < $stop} {
            lappend ts $t
            lappend vs $v
        }
    }
    lappend ts $stop
    lappend vs [interpolate $times $values $stop]
    return [list $ts $vs]
}

# Time-weighted mean over [start, stop], because ngspice steps are uneven.
proc measure::mean {times values start stop} {
    lassign [span $times $values $start $stop] ts vs
    set area 0.0
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set area [expr {$area + 0.5 * ([lindex $vs $i] + [lindex $vs $i-1]) * ([lindex $ts $i] - [lindex $ts $i-1])}]
    }
    return [expr {$area / ($stop - $start)}]
}

proc measure::final_value {times values} {
    set start [lindex $times 0]
    set stop [lindex $times end]
    return [mean $times $values [expr {$stop - 0.02 * ($stop - $start)}] $stop]
}

# Time of the last entry into [low, high] after t0, or t0 when the signal
# never leaves the band from t0 on. Fails if the record ends outside it.
proc measure::last_entry {times values t0 low high} {
    set ts [list $t0]
    set vs [list [interpolate $times $values $t0]]
    foreach t $times v $values {
        if {$t > $t0} {
            lappend ts $t
            lappend vs $v
        }
    }
    set last -1
    for {set i 0} {$i < [llength $ts]} {incr i} {
        set v [lindex $vs $i]
        if {$v < $low || $v > $high} {
            set last $i
        }
    }
    if {$last < 0} {
        return $t0
    }
    if {$last == [llength $ts] - 1} {
        error "the signal is outside the band at the end of the record"
    }
    set v0 [lindex $vs $last]
    set v1 [lindex $vs $last+1]
    set edge [expr {$v0 > $high ? $high : $low}]
    set t_a [lindex $ts $last]
    set t_b [lindex $ts $last+1]
    return [expr {$t_a + ($t_b - $t_a) * ($edge - $v0) / ($v1 - $v0)}]
}

# LOOP GAIN
# Middlebrook's double injection. The series voltage source sits between the
# return side (vr) and the forward side (vf), so vf = vr + vz. The shunt
# current source feeds the junction, with if flowing into the forward side and
# ir flowing out of the return side, so if = ir + iz.

proc measure::loop_gain {vfile ifile} {
    set vtable [read_table $vfile]
    set itable [read_table $ifile]
    set vf [complex_column $vtable vf $vfile]
    set vr [complex_column $vtable vr $vfile]
    set if_ [complex_column $itable if $ifile]
    set ir [complex_column $itable ir $ifile]

    set frequencies [column $vtable 0]
    check_ascending $frequencies $vfile
    set ifrequencies [column $itable 0]
    if {[llength $ifrequencies] != [llength $frequencies]} {
        error "[file tail $vfile] and [file tail $ifile] have different frequency points"
    }
    foreach f $frequencies g $ifrequencies {
        if {abs($f - $g) > 1e-9 * abs($f)} {
            error "[file tail $vfile] and [file tail $ifile] differ at frequency $f"
        }
    }

    set gains {}
    set one [complex 1 0]
    set two [complex 2 0]
    foreach a $vf b $vr c $if_ d $ir {
        set tv [- [/ $b $a]]
        set ti [- [/ $d $c]]
        lappend gains [/ [- [* $tv $ti] $one] [+ [+ $tv $ti] $two]]
    }
    return [list $frequencies $gains]
}

# magnitude in dB and phase unwrapped from the first point, in degrees
proc measure::bode {gains} {
    variable pi
    set magnitudes {}
    set phases {}
    set previous {}
    set offset 0.0
    foreach gain $gains {
        lappend magnitudes [expr {20.0 * log10([mod $gain])}]
        set phase [expr {[arg $gain] * 180.0 / $pi}]
        if {$previous ne ""} {
            while {$phase + $offset - $previous > 180.0} {
                set offset [expr {$offset - 360.0}]
            }
            while {$phase + $offset - $previous < -180.0} {
                set offset [expr {$offset + 360.0}]
            }
        }
        set previous [expr {$phase + $offset}]
        lappend phases $previous
    }
    return [list $magnitudes $phases]
}

proc measure::loop_figures {frequencies gains} {
    lassign [bode $gains] magnitudes phases
    if {abs([lindex $phases 0]) > 90.0} {
        error "the loop gain is not positive at the first frequency (phase [format %.1f [lindex $phases 0]] deg)"
    }
    set figures [dict create dc_gain_db [lindex $magnitudes 0]]

    # unity crossing from above
    set count [llength $frequencies]
    set cross -1
    for {set i 1} {$i < $count} {incr i} {
        if {[lindex $magnitudes $i-1] >= 0.0 && [lindex $magnitudes $i] < 0.0} {
            set cross $i
            break
        }
    }
    if {$cross < 0} {
        error "no unity-gain crossing in the data"
    }
    set m0 [lindex $magnitudes $cross-1]
    set m1 [lindex $magnitudes $cross]
    set share [expr {$m0 / ($m0 - $m1)}]
    set lf0 [expr {log10([lindex $frequencies $cross-1])}]
    set lf1 [expr {log10([lindex $frequencies $cross])}]
    set ugf [expr {10 ** ($lf0 + $share * ($lf1 - $lf0))}]
    set phase [expr {[lindex $phases $cross-1] + $share * ([lindex $phases $cross] - [lindex $phases $cross-1])}]
    dict set figures ugf_hz $ugf
    dict set figures pm_deg [expr {180.0 + $phase}]

    # first -180 crossing above the unity crossing
    for {set i $cross} {$i < $count} {incr i} {
        set p0 [lindex $phases $i-1]
        set p1 [lindex $phases $i]
        if {$p0 > -180.0 && $p1 <= -180.0} {
            set share [expr {($p0 + 180.0) / ($p0 - $p1)}]
            set magnitude [expr {[lindex $magnitudes $i-1] + $share * ([lindex $magnitudes $i] - [lindex $magnitudes $i-1])}]
            dict set figures gm_db [expr {-$magnitude}]
            dict set figures gm_found 1
            return $figures
        }
    }
    set highest [lindex $magnitudes $cross]
    foreach magnitude [lrange $magnitudes $cross end] {
        set highest [expr {max($highest, $magnitude)}]
    }
    dict set figures gm_db [expr {-$highest}]
    dict set figures gm_found 0
    return $figures
}

# SETTLING AND START-UP

proc measure::window {path t0 t1} {
    lassign [read_signal $path] times values
    if {$t0 < [lindex $times 0] || $t1 > [lindex $times end] || $t1 <= $t0} {
        error "window $t0 to $t1 is outside the record of [file tail $path]"
    }
    set inside_times {}
    set inside_values {}
    foreach t $times v $values {
        if {$t >= $t0 && $t <= $t1} {
            lappend inside_times $t
            lappend inside_values $v
        }
    }
    if {[llength $inside_times] < 10} {
        error "too few points in the window $t0 to $t1 of [file tail $path]"
    }
    return [list $inside_times $inside_values]
}

# time after T0 of the last entry into TARGET +- TOL_PCT, in us; the signal must end inside
proc measure::band {path t0 t1 target tolerance} {
    lassign [window $path $t0 $t1] times values
    set low [expr {$target * (1 - $tolerance / 100.0)}]
    set high [expr {$target * (1 + $tolerance / 100.0)}]
    if {[lindex $values end] < $low || [lindex $values end] > $high} {
        error "[file tail $path] ends outside $target +- $tolerance % at $t1"
    }
    return [expr {([last_entry $times $values $t0 $low $high] - $t0) * 1e6}]
}

# time after T0 of the last entry into TOL_PCT of the value at the end of the window, in ns
proc measure::settle {path t0 t1 tolerance} {
    lassign [window $path $t0 $t1] times values
    set final [final_value $times $values]
    set band [expr {abs($final) * $tolerance / 100.0}]
    set entry [last_entry $times $values $t0 [expr {$final - $band}] [expr {$final + $band}]]
    return [expr {($entry - $t0) * 1e9}]
}

# total time between T0 and T1 spent outside TARGET +- TOL_PCT, in ns
proc measure::outside {path t0 t1 target tolerance} {
    lassign [read_signal $path] times values
    lassign [span $times $values $t0 $t1 [file tail $path]] ts vs
    set low [expr {$target * (1 - $tolerance / 100.0)}]
    set high [expr {$target * (1 + $tolerance / 100.0)}]

    # each step counts in the share that lies beyond a band edge
    set total 0.0
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set ta [lindex $ts $i-1]
        set tb [lindex $ts $i]
        set va [lindex $vs $i-1]
        set vb [lindex $vs $i]
        foreach edge [list $low $high] sign {-1 1} {
            set da [expr {$sign * ($va - $edge)}]
            set db [expr {$sign * ($vb - $edge)}]
            if {$da > 0 && $db > 0} {
                set total [expr {$total + $tb - $ta}]
            } elseif {$da > 0 || $db > 0} {
                set total [expr {$total + ($tb - $ta) * max($da, $db) / abs($db - $da)}]
            }
        }
    }
    return [expr {$total * 1e9}]
}

# Supply current's magnitude from T95 to its last entry into 10 % of its final value, in us. A final
# current outside [LOW, HIGH] means that the core did not start, so there is no value.
proc measure::startup {path t95 low high} {
    lassign [read_signal $path] times values
    set magnitudes {}
    foreach v $values {
        lappend magnitudes [expr {abs($v)}]
    }
    if {$t95 < [lindex $times 0] || $t95 >= [lindex $times end]} {
        error "T95 $t95 is outside the record"
    }
    set final [final_value $times $magnitudes]
    if {$final < $low || $final > $high} {
        error "final supply current [format %.4g $final] A is outside \[$low, $high\], so the core did not start"
    }
    set entry [last_entry $times $magnitudes $t95 [expr {0.9 * $final}] [expr {1.1 * $final}]]
    return [expr {($entry - $t95) * 1e6}]
}

# BENCH FIGURES
# What ngspice's meas and let cannot give: settling into a band and the double-injection loop gain. A deck
# writes figures.txt beside its data, one figure a line: NAME KIND ARGUMENTS. Files are named relative to
# the run folder, and lower and later take figures named on earlier lines.

proc measure::figures {folder} {
    set path [file join $folder figures.txt]
    if {![file readable $path]} {
        error "cannot read '$path'"
    }
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel

    set figures [dict create]
    set order {}
    set number 0
    foreach line $lines {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} {
            continue
        }
        set arguments [lassign $words name kind]
        if {![regexp {^[a-z][a-z0-9_]*$} $name] || $kind eq ""} {
            error "figures.txt:$number: garbled line '$line'"
        }
        if {[dict exists $figures $name]} {
            error "figures.txt:$number: $name is given twice"
        }
        set file [file join $folder [lindex $arguments 0]]
        set numbers {}
        if {$kind ni {lower later pm gm ugf}} {
            foreach word [lrange $arguments 1 end] {
                lappend numbers [number $word "figures.txt:$number: argument"]
            }
        }
        switch -- $kind {
            band {
                if {[llength $numbers] != 4} {error "figures.txt:$number: band FILE T0 T1 TARGET TOL_PCT"}
                set value [band $file {*}$numbers]
            }
            outside {
                if {[llength $numbers] != 4} {error "figures.txt:$number: outside FILE T0 T1 TARGET TOL_PCT"}
                set value [outside $file {*}$numbers]
            }
            settle {
                if {[llength $numbers] != 3} {error "figures.txt:$number: settle FILE T0 T1 TOL_PCT"}
                set value [settle $file {*}$numbers]
            }
            startup {
                if {[llength $numbers] != 3} {error "figures.txt:$number: startup FILE T95 LOW HIGH"}
                set value [startup $file {*}$numbers]
            }
            pm - gm - ugf {
                if {[llength $arguments] != 2} {error "figures.txt:$number: $kind VFILE IFILE"}
                set loop [loop_figures {*}[loop_gain $file [file join $folder [lindex $arguments 1]]]]
                set value [dict get $loop [dict get {pm pm_deg gm gm_db ugf ugf_hz} $kind]]
            }
            lower - later {
                if {[llength $arguments] < 2} {error "figures.txt:$number: $kind NAME NAME ..."}
                set values {}
                foreach other $arguments {
                    if {![dict exists $figures $other]} {error "figures.txt:$number: no figure $other above"}
                    lappend values [dict get $figures $other]
                }
                set value [tcl::mathfunc::[expr {$kind eq "lower" ? "min" : "max"}] {*}$values]
            }
            default {
                error "figures.txt:$number: unknown kind '$kind'"
            }
        }
        dict set figures $name $value
        lappend order $name
    }
    if {![llength $order]} {
        error "figures.txt names no figure"
    }
    return [list $figures $order]
}

# COMMAND LINE

proc measure::number {value name} {
    if {![string is double -strict $value] || [string match -nocase *n* $value]} {
        error "$name '$value' is not a number"
    }
    return [expr {double($value)}]
}

proc measure::print {figures names} {
    foreach name $names {
        puts [format "%s = %.6g" $name [dict get $figures $name]]
    }
}

proc measure::main {arguments} {
    set usage "usage: tclsh scripts/measure.tcl figures DIR | loopgain VFILE IFILE | bode VFILE IFILE"
    set arguments [lassign $arguments command]
    switch -- $command {
        figures {
            if {[llength $arguments] != 1} {error $usage}
            lassign [figures [lindex $arguments 0]] values order
            print $values $order
        }
        loopgain {
            if {[llength $arguments] != 2} {error $usage}
            set figures [loop_figures {*}[loop_gain {*}$arguments]]
            if {![dict get $figures gm_found]} {
                puts stderr "measure.tcl: no -180 degree crossing above the unity crossing, gm_db is the lowest margin seen"
            }
            print $figures {ugf_hz pm_deg gm_db dc_gain_db}
        }
        bode {
            if {[llength $arguments] != 2} {error $usage}
            lassign [loop_gain {*}$arguments] frequencies gains
            lassign [bode $gains] magnitudes phases
            foreach f $frequencies magnitude $magnitudes phase $phases {
                puts [format "%.6e %.4f %.3f" $f $magnitude $phase]
            }
        }
        default {
            error $usage
        }
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {measure::main $argv} message]} {
        puts stderr "measure.tcl: $message"
        exit 1
    }
}
