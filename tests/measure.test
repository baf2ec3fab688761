package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] scratch.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts measure.tcl]
set script [file join $root scripts measure.tcl]
set cases [file join $root tests cases]
set pi [expr {acos(-1)}]
set written {}

# HELPERS

proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}
proc cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc write_file {name text} {
    set path [file join [temporaryDirectory] $name]
    lappend ::written $path
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc write_signal {name times values} {
    set text "time            v(out)\n"
    foreach t $times v $values {
        append text [format "%.9e %.9e\n" $t $v]
    }
    return [write_file $name $text]
}

proc run {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $status $output
}

# Open-loop gain of poles p (rad/s) and gain a0.
proc gain_at {a0 poles omega} {
    set value [list $a0 0.0]
    foreach p $poles {
        set value [cdiv $value [list 1.0 [expr {$omega / $p}]]]
    }
    return $value
}

# A loop cut at the probe. The return side is a source -G*vf behind Zr, the
# forward side is Zf (10 kOhm parallel to 10 pF), and Zr is 5 kOhm. The two
# are comparable, so Tv and Ti each differ from T and a swapped sign shows. G is chosen
# so that the true loop gain G*Zf/(Zf + Zr) is the wanted T. The voltage
# injection (vz = 1) gives vf = 1/(1 + G + Zr/Zf), vr = vf - 1, and the current
# injection (iz = 1) gives v = 1/(1/Zf + (G + 1)/Zr), if = v/Zf, ir = if - 1.
proc write_loop {stem a0 poles {flip_ir 0}} {
    set vtext "frequency       vf              vf              vr              vr\n"
    set itext "frequency       if              if              ir              ir\n"
    for {set k 0} {$k <= 280} {incr k} {
        set f [expr {10.0 ** (1.0 + $k / 40.0)}]
        set omega [expr {2 * acos(-1) * $f}]
        set t [gain_at $a0 $poles $omega]
        set zf [cdiv {1e4 0} [list 1.0 [expr {$omega * 1e4 * 10e-12}]]]
        set zr {5000.0 0.0}
        set g [cdiv [cmul $t [cadd $zf $zr]] $zf]
        set vf [cdiv {1 0} [cadd [cadd {1 0} $g] [cdiv $zr $zf]]]
        set vr [csub $vf {1 0}]
        set v [cdiv {1 0} [cadd [cdiv {1 0} $zf] [cdiv [cadd $g {1 0}] $zr]]]
        set if_ [cdiv $v $zf]
        set ir [csub $if_ {1 0}]
        if {$flip_ir} {
            set ir [list [expr {-[lindex $ir 0]}] [expr {-[lindex $ir 1]}]]
        }
        append vtext [format "%.9e %.9e %.9e %.9e %.9e\n" $f {*}$vf {*}$vr]
        append itext [format "%.9e %.9e %.9e %.9e %.9e\n" $f {*}$if_ {*}$ir]
    }
    list [write_file $stem.v.txt $vtext] [write_file $stem.i.txt $itext]
}

# LOOP GAIN
# Two poles, A0 = 1000, p1 = 2 pi 1 kHz, p2 = 2 pi 2 MHz. |T| = 1 where
# x = w^2 solves x^2/(p1 p2)^2 + x (1/p1^2 + 1/p2^2) + 1 - A0^2 = 0, which
# gives w/2pi = 0.9102 MHz, and PM = 180 - atan(w/p1) - atan(w/p2) = 65.59 deg.

set p1 [expr {2 * $pi * 1e3}]
set p2 [expr {2 * $pi * 2e6}]
set qa [expr {1.0 / ($p1 * $p1 * $p2 * $p2)}]
set qb [expr {1.0 / ($p1 * $p1) + 1.0 / ($p2 * $p2)}]
set qc [expr {1.0 - 1e6}]
set omega_u [expr {sqrt((-$qb + sqrt($qb * $qb - 4 * $qa * $qc)) / (2 * $qa))}]
set ugf_two [expr {$omega_u / (2 * $pi)}]
set pm_two [expr {180.0 - (atan($omega_u / $p1) + atan($omega_u / $p2)) * 180.0 / $pi}]

test loopgain-1 {analytic crossing of a two-pole loop} -body {
    lassign [write_loop two 1000.0 [list $p1 $p2]] vfile ifile
    set figures [measure::loop_figures {*}[measure::loop_gain $vfile $ifile]]
    list [expr {abs([dict get $figures ugf_hz] / $ugf_two - 1) < 0.005}] \
        [expr {abs([dict get $figures pm_deg] - $pm_two) < 0.3}] \
        [expr {abs([dict get $figures dc_gain_db] - 60.0) < 0.01}] \
        [format %.4f [expr {$ugf_two / 1e6}]] [format %.2f $pm_two]
} -result {1 1 1 0.9102 65.59}

test loopgain-2 {combined gain equals the true T at every point, not Tv or Ti} -body {
    lassign [write_loop two 1000.0 [list $p1 $p2]] vfile ifile
    lassign [measure::loop_gain $vfile $ifile] frequencies gains
    set worst 0.0
    foreach f $frequencies gain $gains {
        set t [gain_at 1000.0 [list $p1 $p2] [expr {2 * $pi * $f}]]
        set error [expr {hypot([lindex $gain 0] - [lindex $t 0], [lindex $gain 1] - [lindex $t 1]) / hypot(-[lindex $t 0], [lindex $t 1])}]
        set worst [expr {max($worst, $error)}]
    }
    expr {$worst < 1e-6}
} -result 1

test loopgain-3 {current returned with the wrong sign moves the answer} -body {
    lassign [write_loop flipped 1000.0 [list $p1 $p2] 1] vfile ifile
    set status [catch {measure::loop_figures {*}[measure::loop_gain $vfile $ifile]} figures]
    expr {$status == 1 || abs([dict get $figures pm_deg] - $pm_two) > 5.0}
} -result 1

# Three poles, A0 = 1000, p1 = 2 pi 100 Hz, p2 = 2 pi 1 MHz, p3 = 2 pi 3 MHz.
# The -180 deg point is found by bisection on the summed arctangents, and the
# gain margin is -20 log10 |T| there.
set p3 [list [expr {2 * $pi * 100}] [expr {2 * $pi * 1e6}] [expr {2 * $pi * 3e6}]]
proc phase_lag {poles omega} {
    set sum 0.0
    foreach p $poles {
        set sum [expr {$sum + atan($omega / $p)}]
    }
    expr {$sum * 180.0 / acos(-1)}
}
set low 1e5
set high 1e9
for {set k 0} {$k < 100} {incr k} {
    set middle [expr {sqrt($low * $high)}]
    if {[phase_lag $p3 $middle] < 180.0} {set low $middle} else {set high $middle}
}
set t180 [gain_at 1000.0 $p3 $low]
set gm_three [expr {-20.0 * log10(hypot([lindex $t180 0], [lindex $t180 1]))}]

test loopgain-4 {gain margin at the -180 degree crossing of a three-pole loop} -body {
    lassign [write_loop three 1000.0 $p3] vfile ifile
    set figures [measure::loop_figures {*}[measure::loop_gain $vfile $ifile]]
    list [dict get $figures gm_found] [expr {abs([dict get $figures gm_db] - $gm_three) < 0.1}] \
        [expr {$gm_three > 3.0}]
} -result {1 1 1}

test loopgain-5 {without a -180 crossing gm_db is the least margin above ugf, with a note} -body {
    lassign [write_loop two 1000.0 [list $p1 $p2]] vfile ifile
    lassign [run loopgain $vfile $ifile] status output
    list $status [regexp {no -180 degree crossing} $output] \
        [regexp {gm_db = ([-0-9.e+]+)} $output -> margin] [expr {$margin > 0 && $margin < 0.5}]
} -result {0 1 1 1}

test loopgain-6 {command prints the four figures} -body {
    lassign [write_loop three 1000.0 $p3] vfile ifile
    lassign [run loopgain $vfile $ifile] status output
    list $status [regexp -all -line {^[a-z_]+ = \S+$} $output]
} -result {0 4}

test loopgain-7 {a loop that never reaches unity fails} -body {
    lassign [write_loop small 0.5 [list $p1 $p2]] vfile ifile
    lindex [run loopgain $vfile $ifile] 0
} -result 1

test loopgain-8 {files with different frequencies fail} -body {
    lassign [write_loop two 1000.0 [list $p1 $p2]] vfile ifile
    set lines [split [string trim [read [set channel [open $ifile]]]] \n]
    close $channel
    set short [write_file short.i.txt [join [lrange $lines 0 end-1] \n]\n]
    lassign [run loopgain $vfile $short] status output
    list $status [regexp {different frequency} $output]
} -result {1 1}

test loopgain-9 {missing ir column fails} -body {
    set vfile [lindex [write_loop two 1000.0 [list $p1 $p2]] 0]
    set ifile [write_file noir.txt "frequency if if\n1e3 1 0\n1e4 1 0\n"]
    lassign [run loopgain $vfile $ifile] status output
    list $status [regexp {no complex column 'ir'} $output]
} -result {1 1}

test loopgain-10 {missing file fails} -body {
    lassign [run loopgain [file join [temporaryDirectory] absent.txt] [file join [temporaryDirectory] absent.txt]] status output
    list $status [regexp {cannot read} $output]
} -result {1 1}

test loopgain-11 {garbled line fails} -body {
    lassign [write_loop two 1000.0 [list $p1 $p2]] vfile ifile
    lassign [run loopgain [file join $cases garbled_loop.txt] $ifile] status output
    list $status [regexp {garbled_loop.txt:3} $output]
} -result {1 1}

# SETTLE
# 1.2 V before T0 = 1 us, then 1.2 - 0.1 exp(-(t - T0)/50 ns). The 1 % band is
# 12 mV, so the last exit is at 50 ns * ln(0.1/0.012) = 106.0 ns, the 2 % band
# gives 50 ns * ln(0.1/0.024) = 71.4 ns, and the undershoot is 100 mV.

proc first_order {name step} {
    set times {}
    set values {}
    for {set k 0} {$k <= 6000} {incr k} {
        set t [expr {$k * 0.5e-9}]
        lappend times $t
        if {$t < 1e-6} {
            lappend values 1.2
        } else {
            lappend values [expr {1.2 + $step * exp(-($t - 1e-6) / 50e-9)}]
        }
    }
    write_signal $name $times $values
}

test settle-1 {first-order recovery, 1 % band} -body {
    set figures [measure::settle [first_order under.txt -0.1] 1e-6 1]
    list [format %.1f [dict get $figures settle_ns]] [format %.1f [dict get $figures undershoot_mv]]
} -result {106.0 100.0}

test settle-2 {a 2 % band settles earlier} -body {
    format %.1f [dict get [measure::settle [first_order under.txt -0.1] 1e-6 2] settle_ns]
} -result 71.4

test settle-3 {overshoot settles through the upper edge and has no undershoot} -body {
    set figures [measure::settle [first_order over.txt 0.1] 1e-6 1]
    list [format %.1f [dict get $figures settle_ns]] [expr {abs([dict get $figures undershoot_mv]) < 0.01}]
} -result {106.0 1}

test settle-4 {a flat record settles at once} -body {
    dict get [measure::settle [first_order flat.txt 0.0] 1e-6 1] settle_ns
} -result 0.0

test settle-5 {a record that ends outside the band fails} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9 8e-9 9e-9 10e-9}
    set values {1.2 1.2 1.2 1.2 1.2 1.2 1.1 1.2 1.2 1.2 1.0}
    lassign [run settle [write_signal tail.txt $times $values] 5.5e-9 1] status output
    list $status [regexp {outside the band at the end} $output]
} -result {1 1}

test settle-6 {command prints both figures} -body {
    lassign [run settle [first_order under.txt -0.1] 1e-6 1] status output
    list $status [regexp {^settle_ns = (\S+)\nundershoot_mv = (\S+)$} $output -> settle under] \
        [format %.1f $settle] [format %.1f $under]
} -result {0 1 106.0 100.0}

test settle-7 {missing file, extra column and garbled line fail} -body {
    set extra [write_file extra.txt "time a b\n0 1 2\n1 1 2\n"]
    list [lindex [run settle [file join [temporaryDirectory] absent.txt] 0 1] 0] \
        [lindex [run settle $extra 0.5 1] 0] \
        [lindex [run settle [file join $cases garbled_signal.txt] 1e-9 1] 0]
} -result {1 1 1}

# WORST
# Windows of 0.95 ms from 0 and from 1 ms. Each level starts with a 0.5 ms excursion to 1.5 V, so only
# the last 10 % shows the settled value: 1.23 V (2.5 % off 1.2 V) in one window and
# 1.188 V (1.0 % off) in the other.

proc windows_signal {name first second} {
    set times {}
    set values {}
    foreach {start level} [list 0.0 $first 1e-3 $second] {
        for {set k 0} {$k < 100} {incr k} {
            set t [expr {$start + $k * 1e-5}]
            lappend times $t
            lappend values [expr {$k < 50 ? 1.5 : $level}]
        }
    }
    lappend times 2e-3
    lappend values $second
    write_signal $name $times $values
}

test worst-1 {larger error in the first window} -body {
    set figures [measure::worst [windows_signal high_first.txt 1.23 1.188] 1.2 {0 0.95e-3 1e-3 1.95e-3}]
    list [format %.3f [dict get $figures dev_pct]] [dict get $figures worst_window]
} -result {2.500 0}

test worst-2 {larger error in the second window} -body {
    set figures [measure::worst [windows_signal high_second.txt 1.188 1.23] 1.2 {0 0.95e-3 1e-3 1.95e-3}]
    list [format %.3f [dict get $figures dev_pct]] [dict get $figures worst_window]
} -result {2.500 1}

test worst-3 {low side error is counted as a magnitude} -body {
    set figures [measure::worst [windows_signal low.txt 1.17 1.206] 1.2 {0 0.95e-3 1e-3 1.95e-3}]
    list [format %.3f [dict get $figures dev_pct]] [dict get $figures worst_window]
} -result {2.500 0}

test worst-4 {command takes the windows as one list or as words} -body {
    set path [windows_signal high_second.txt 1.188 1.23]
    list [run worst $path 1.2 {0 0.95e-3 1e-3 1.95e-3}] [run worst $path 1.2 0 0.95e-3 1e-3 1.95e-3]
} -result [lrepeat 2 [list 0 "dev_pct = 2.5\nworst_window = 1"]]

test worst-5 {a window outside the record or an odd list fails} -body {
    set path [windows_signal high_first.txt 1.23 1.188]
    list [lindex [run worst $path 1.2 {0 0.95e-3 1e-3 3e-3}] 0] [lindex [run worst $path 1.2 {0 0.95e-3 1e-3}] 0]
} -result {1 1}

# STARTUP
# The supply current is negative (into the source). Before 2 us it is 1 uA, then
# 50 uA - 49 uA exp(-(t - 2 us)/1 us). The 10 % band (45 uA) is entered at
# 2 us + 1 us * ln(49/5) = 4.282 us, which is 3.282 us after T95 = 1 us.

proc startup_signal {name shape} {
    set times {}
    set values {}
    for {set k 0} {$k <= 3000} {incr k} {
        set t [expr {$k * 1e-8}]
        set x [expr {($t - 2e-6) / 1e-6}]
        switch $shape {
            rise {set i [expr {$x < 0 ? 1e-6 : 50e-6 * (1 - exp(-$x)) + 1e-6 * exp(-$x)}]}
            over {set i [expr {$x < 0 ? 75e-6 : 50e-6 * (1 + 0.5 * exp(-$x))}]}
            dead {set i 1e-6}
            steady {set i 50e-6}
        }
        lappend times $t
        lappend values [expr {-$i}]
    }
    write_signal $name $times $values
}

test startup-1 {rising first-order current} -body {
    format %.3f [dict get [measure::startup [startup_signal rise.txt rise] 1e-6 40e-6 60e-6] start_us]
} -result 3.282

test startup-2 {falling from an overshoot: 1 us + 1 us * ln(5)} -body {
    format %.3f [dict get [measure::startup [startup_signal over.txt over] 1e-6 40e-6 60e-6] start_us]
} -result 2.609

test startup-3 {a current already in the band gives zero} -body {
    dict get [measure::startup [startup_signal steady.txt steady] 1e-6 40e-6 60e-6] start_us
} -result 0.0

test startup-4 {a core that never started gives no value} -body {
    lassign [run startup [startup_signal dead.txt dead] 1e-6 40e-6 60e-6] status output
    list $status [regexp {did not start} $output] [regexp {start_us} $output]
} -result {1 1 0}

test startup-5 {missing file and garbled line fail} -body {
    list [lindex [run startup [file join [temporaryDirectory] absent.txt] 1e-6 40e-6 60e-6] 0] \
        [lindex [run startup [file join $cases garbled_signal.txt] 1e-9 0 1] 0]
} -result {1 1}

# LATER

test later-1 {the larger of two numbers in either order} -body {
    list [run later 3.5 1.25] [run later 1.25 3.5]
} -result [lrepeat 2 [list 0 "value = 3.5"]]

test later-2 {a word that is not a number fails} -body {
    lindex [run later 3.5 soon] 0
} -result 1

# BODE TABLE

test bode-1 {the table gives the loop gain of a known two-pole loop} -body {
    lassign [run bode {*}[write_loop bode 1000.0 {1e4 1e7}]] status output
    set first [split [lindex [split $output \n] 0]]
    # at 10 Hz: 1000/(1 + j 6.28e-3)(1 + j 6.28e-6) is 60.0 dB at -0.36 degrees
    list $status [format %.1f [lindex $first 1]] [format %.2f [lindex $first 2]] [llength [split $output \n]]
} -result {0 60.0 -0.36 281}

# BENCH FIGURES

proc figure_folder {lines} {
    set folder [file join [temporaryDirectory] figures_case]
    file mkdir $folder
    set channel [open [file join $folder figures.txt] w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    lappend ::written [file join $folder figures.txt]
    return $folder
}

# 1.2 V until 10 us, then a dip of 50 mV that recovers with tau = 1 us, then a +30 mV step at 30 us
proc dip_signal {folder} {
    set times {}
    set values {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * 10e-9}]
        set v 1.2
        if {$t > 10e-6} {set v [expr {1.2 - 0.05 * exp(-($t - 10e-6) / 1e-6)}]}
        if {$t > 30e-6} {set v [expr {$v + 0.03}]}
        lappend times $t
        lappend values $v
    }
    set path [write_signal vout_dip.txt $times $values]
    file copy -force $path [file join $folder vout.txt]
    lappend ::written [file join $folder vout.txt]
}

test figures-1 {excursion, band and settle of a known dip} -body {
    set folder [figure_folder {
        "dip_mv excursion vout.txt 9e-6 29e-6"
        "back_us band vout.txt 10e-6 29e-6 1.2 1"
        "settle_ns settle vout.txt 10e-6 29e-6 1"
        "under_mv undershoot vout.txt 10e-6 29e-6 1"
    }]
    dip_signal $folder
    lassign [measure::figures $folder] values order
    # the first sample after the edge is at 10.01 us: 50 mV exp(-0.01) = 49.5 mV of excursion and undershoot
    # band: 0.05 exp(-t/1us) = 12 mV at t = ln(50/12) us = 1.427 us; settle to 1 % of 1.2 V is the same
    list $order [format %.1f [dict get $values dip_mv]] [format %.2f [dict get $values back_us]] \
        [format %.0f [dict get $values settle_ns]] [format %.1f [dict get $values under_mv]]
} -result {{dip_mv back_us settle_ns under_mv} 49.5 1.43 1427 49.5}

test figures-2 {the step after the window does not count, a later window sees it} -body {
    set folder [figure_folder {
        "inside_mv excursion vout.txt 20e-6 29e-6"
        "across_mv excursion vout.txt 20e-6 35e-6"
    }]
    dip_signal $folder
    lassign [measure::figures $folder] values order
    # at 20 us the dip is 0.05 exp(-10) = 2.3 uV; across 30 us the +30 mV step shows
    list [format %.2f [dict get $values inside_mv]] [format %.1f [dict get $values across_mv]]
} -result {0.00 30.0}

test figures-3 {lower and later take either order} -body {
    set folder [figure_folder {
        "a_mv excursion vout.txt 9e-6 29e-6"
        "b_mv excursion vout.txt 20e-6 35e-6"
        "low1 lower a_mv b_mv"
        "low2 lower b_mv a_mv"
        "late1 later a_mv b_mv"
        "late2 later b_mv a_mv"
    }]
    dip_signal $folder
    lassign [measure::figures $folder] values order
    lmap name {low1 low2 late1 late2} {format %.1f [dict get $values $name]}
} -result {30.0 30.0 49.5 49.5}

test figures-4 {band fails when the signal ends outside it} -body {
    set folder [figure_folder {"back_us band vout.txt 10e-6 35e-6 1.2 1"}]
    dip_signal $folder
    catch {measure::figures $folder} message
    set message
} -match glob -result {*ends outside*}

test figures-5 {garbled, unknown and missing inputs fail} -body {
    set results {}
    foreach lines {
        {"Dip excursion vout.txt 9e-6 29e-6"}
        {"dip_mv wobble vout.txt 9e-6 29e-6"}
        {"dip_mv excursion vout.txt 9e-6 soon"}
        {"dip_mv excursion vout.txt 9e-6"}
        {"low lower dip_mv other_mv"}
        {"dip_mv excursion missing.txt 9e-6 29e-6"}
        {"dip_mv excursion vout.txt 9e-6 29e-3"}
        {"dip_mv excursion vout.txt 9e-6 29e-6" "dip_mv excursion vout.txt 9e-6 29e-6"}
        {""}
    } {
        set folder [figure_folder $lines]
        dip_signal $folder
        lappend results [catch {measure::figures $folder}]
    }
    file delete [file join $folder figures.txt]
    lappend results [lindex [run figures $folder] 0]
    file delete -force $folder
    set results
} -result {1 1 1 1 1 1 1 1 1 1}

test figures-6 {the command line prints one line a figure} -body {
    set folder [figure_folder {"dip_mv excursion vout.txt 9e-6 29e-6"}]
    dip_signal $folder
    run figures $folder
} -result {0 {dip_mv = 49.5025}}

file delete {*}[lsort -unique $written]
file delete -force [file join [temporaryDirectory] figures_case]
cleanupTests
file delete -force $scratch
