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
# 12 mV, so the last exit is at 50 ns * ln(0.1/0.012) = 106.0 ns, and the 2 % band
# gives 50 ns * ln(0.1/0.024) = 71.4 ns.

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
    format %.1f [measure::settle [first_order under.txt -0.1] 1e-6 3e-6 1]
} -result 106.0

test settle-2 {a 2 % band settles earlier} -body {
    format %.1f [measure::settle [first_order under.txt -0.1] 1e-6 3e-6 2]
} -result 71.4

test settle-3 {overshoot settles through the upper edge} -body {
    format %.1f [measure::settle [first_order over.txt 0.1] 1e-6 3e-6 1]
} -result 106.0

test settle-4 {a flat record settles at once} -body {
    measure::settle [first_order flat.txt 0.0] 1e-6 3e-6 1
} -result 0.0

test settle-5 {a record that ends outside the band fails} -body {
    set times {0 1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9 8e-9 9e-9 10e-9 11e-9 12e-9}
    set values {1.2 1.2 1.2 1.2 1.2 1.2 1.1 1.2 1.2 1.2 1.2 1.2 1.0}
    list [catch {measure::settle [write_signal tail.txt $times $values] 1e-9 12e-9 1} message] \
        [regexp {outside the band at the end} $message]
} -result {1 1}

test settle-6 {missing file, extra column, garbled line and a window outside the record fail} -body {
    set extra [write_file extra.txt "time a b\n0 1 2\n1 1 2\n"]
    list [catch {measure::settle [file join [temporaryDirectory] absent.txt] 0 1 1}] \
        [catch {measure::settle $extra 0 1 1}] \
        [catch {measure::settle [file join $cases garbled_signal.txt] 1e-9 3e-9 1}] \
        [catch {measure::settle [first_order under.txt -0.1] 1e-6 4e-6 1}]
} -result {1 1 1 1}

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
    format %.3f [measure::startup [startup_signal rise.txt rise] 1e-6 40e-6 60e-6]
} -result 3.282

test startup-2 {falling from an overshoot: 1 us + 1 us * ln(5)} -body {
    format %.3f [measure::startup [startup_signal over.txt over] 1e-6 40e-6 60e-6]
} -result 2.609

test startup-3 {a current already in the band gives zero} -body {
    measure::startup [startup_signal steady.txt steady] 1e-6 40e-6 60e-6
} -result 0.0

test startup-4 {a core that never started gives no value} -body {
    list [catch {measure::startup [startup_signal dead.txt dead] 1e-6 40e-6 60e-6} message] \
        [regexp {did not start} $message]
} -result {1 1}

test startup-5 {missing file and garbled line fail} -body {
    list [catch {measure::startup [file join [temporaryDirectory] absent.txt] 1e-6 40e-6 60e-6}] \
        [catch {measure::startup [file join $cases garbled_signal.txt] 1e-9 0 1}]
} -result {1 1}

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

test figures-1 {band and settle of a known dip} -body {
    set folder [figure_folder {
        "back_us band vout.txt 10e-6 29e-6 1.2 1"
        "settle_ns settle vout.txt 10e-6 29e-6 1"
    }]
    dip_signal $folder
    lassign [measure::figures $folder] values order
    # 0.05 exp(-t/1us) = 12 mV at t = ln(50/12) us = 1.427 us; settling to 1 % of 1.2 V is the same
    list $order [format %.2f [dict get $values back_us]] [format %.0f [dict get $values settle_ns]]
} -result {{back_us settle_ns} 1.43 1427}

test figures-2 {the step after the window does not count, a later window settles to it} -body {
    set folder [figure_folder {
        "inside_ns settle vout.txt 20e-6 29e-6 1"
        "across_ns settle vout.txt 10e-6 40e-6 1"
    }]
    dip_signal $folder
    lassign [measure::figures $folder] values order
    # Before 30 us the record sits within 1 % of 1.2 V. Across the +30 mV step the final value is 1.23 V,
    # whose band starts at 1.2177 V, crossed 17.7/30 of the way through the 10 ns edge: 30.0059 us.
    list [format %.0f [dict get $values inside_ns]] [format %.0f [dict get $values across_ns]]
} -result {0 20006}

test figures-3 {lower and later take either order} -body {
    set folder [figure_folder {
        "a_us band vout.txt 10e-6 29e-6 1.2 1"
        "b_us band vout.txt 10e-6 29e-6 1.2 3"
        "low1 lower a_us b_us"
        "low2 lower b_us a_us"
        "late1 later a_us b_us"
        "late2 later b_us a_us"
    }]
    dip_signal $folder
    lassign [measure::figures $folder] values order
    # 3 %: 36 mV at ln(50/36) us = 0.329 us
    lmap name {low1 low2 late1 late2} {format %.3f [dict get $values $name]}
} -result {0.329 0.329 1.427 1.427}

test figures-4 {band fails when the signal ends outside it} -body {
    set folder [figure_folder {"back_us band vout.txt 10e-6 35e-6 1.2 1"}]
    dip_signal $folder
    catch {measure::figures $folder} message
    set message
} -match glob -result {*ends outside*}

test figures-7 {time outside the band, below it and above it} -body {
    set folder [figure_folder {
        "low_ns outside vout.txt 9e-6 29e-6 1.2 3"
        "both_ns outside vout.txt 9e-6 35e-6 1.2 2"
    }]
    dip_signal $folder
    lassign [measure::figures $folder] values order
    # The dip starts at the 10.01 us sample. 3 %: 0.05 exp(-t/1us) > 36 mV until 10 us + ln(50/36) us, so
    # 318.5 ns after that sample, plus 2.7 ns of the edge step before it. 2 %: below for 724 + 5.2 ns,
    # above from the 30.01 us sample to the end, 4990 + 2 ns.
    list [format %.0f [dict get $values low_ns]] [format %.0f [dict get $values both_ns]]
} -result {321 5721}

test figures-5 {garbled, unknown and missing inputs fail} -body {
    set results {}
    foreach lines {
        {"Back band vout.txt 10e-6 29e-6 1.2 1"}
        {"back_us wobble vout.txt 10e-6 29e-6 1.2 1"}
        {"back_us band vout.txt 10e-6 soon 1.2 1"}
        {"back_us band vout.txt 10e-6 29e-6 1.2"}
        {"low lower back_us other_us"}
        {"back_us band missing.txt 10e-6 29e-6 1.2 1"}
        {"back_us band vout.txt 10e-6 29e-3 1.2 1"}
        {"back_us band vout.txt 10e-6 29e-6 1.2 1" "back_us band vout.txt 10e-6 29e-6 1.2 1"}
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
    set folder [figure_folder {"settle_ns settle vout.txt 10e-6 29e-6 1"}]
    dip_signal $folder
    run figures $folder
} -match glob -result {0 {settle_ns = 1427.1*}}

# BENCH DECKS
# Each case runs the bench's own control section in ngspice on a stand-in circuit: piecewise sources that
# give VOUT, the supply current and the step's time a known shape. A deck that echoes an ngspice Error:
# line gives no figure, as in the sign-off.

# The control section of a bench, in its deck or in a file that the deck includes from benches/
proc control_section {bench} {
    set channel [open [file join $::root benches $bench.sp]]
    set text [read $channel]
    close $channel
    foreach {- name} [regexp -all -inline -line {^\.include\s+(\S+)$} $text] {
        set path [file join $::root benches $name]
        if {[file dirname [file normalize $path]] ne [file join $::root benches]} continue
        set channel [open $path]
        append text \n [read $channel]
        close $channel
    }
    if {![regexp {(?w)^\.control$.*^\.endc$} $text control]} {
        error "benches/$bench.sp has no control section"
    }
    return $control
}

# ngspice's pwl from corners {t v t v ...}
proc pwl {corners} {
    return "pwl([join $corners])"
}

proc deck_case {bench stand_in names} {
    set folder [file join [temporaryDirectory] deck_case]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder deck.sp] w]
    puts $channel "Stand-in for the $bench bench\n$stand_in\n[control_section $bench]\n.end"
    close $channel

    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    if {$status || [regexp {(?n)^Error:} $output]} {
        return fails
    }
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^(\w+)\s+=\s+(\S+)} $output] {
        dict set values $name $value
    }
    if {[file exists [file join $folder figures.txt]]} {
        if {[catch {measure::figures $folder} result]} {
            return fails
        }
        set values [dict merge $values [lindex $result 0]]
    }
    set text {}
    foreach name $names {
        if {![dict exists $values $name]} {
            return [list fails "no $name"]
        }
        lappend text $name [format %.2f [dict get $values $name]]
    }
    return $text
}

# REGULATION
# The last 1 us of each load's 20 us counts. A spike of 300 mV early in a window must not.

proc regulation_case {lp fast} {
    set corners {0 0 20u 1.2}
    foreach level $lp stop {40 60 80 100} {
        lappend corners [expr {$stop - 19}]u 1.2 [expr {$stop - 15}]u 1.5 [expr {$stop - 14}]u $level ${stop}u $level
    }
    lappend corners 120u 1.2
    foreach level $fast stop {160 180 200 220} {
        lappend corners [expr {$stop - 19}]u 1.2 [expr {$stop - 15}]u 1.5 [expr {$stop - 14}]u $level ${stop}u $level
    }
    deck_case regulation "vvout vout 0 [pwl $corners]" {lp_dev_pct fast_dev_pct}
}

test regulation-1 {worst settled error of each mode, above or below 1.2 V} -body {
    regulation_case {1.2 1.23 1.2 1.188} {1.17 1.2 1.2 1.212}
} -result {lp_dev_pct 2.50 fast_dev_pct 2.50}

test regulation-2 {the larger error counts in either order} -body {
    list [regulation_case {1.188 1.2 1.2 1.23} {1.2 1.212 1.17 1.2}] \
        [regulation_case {1.206 1.2 1.2 1.2} {1.2 1.2 1.2 1.2}]
} -result {{lp_dev_pct 2.50 fast_dev_pct 2.50} {lp_dev_pct 0.50 fast_dev_pct 0.00}}

# QUIESCENT
# Low-power from 10 to 100 us at 63.6 uA and fast from 110 us at 386.4 uA. The current source draws from the
# supply node, so the supply's current is negative, as in the bench.

proc quiescent_case {lp_vout fast_vout} {
    set stand_in "vvout vout 0 [pwl [list 0 0 10u $lp_vout 100u $lp_vout 110u $fast_vout 460u $fast_vout]]
vsupply supply 0 0
isupply supply 0 [pwl {0 0 10u 63.6u 100u 63.6u 110u 386.4u 460u 386.4u}]"
    deck_case quiescent $stand_in {vout_lp_pct vout_fast_pct iq_lp_ua iq_fast_ua}
}

test quiescent-1 {both currents of a regulating run} -body {
    quiescent_case 1.19 1.21
} -result {vout_lp_pct 0.83 vout_fast_pct 0.83 iq_lp_ua 63.60 iq_fast_ua 386.40}

test quiescent-2 {no figure when the bias never started} -body {
    quiescent_case 0.0 0.0
} -result fails

test quiescent-3 {no figure when either mode is off, in both orders} -body {
    list [quiescent_case 1.2 1.5] [quiescent_case 1.5 1.2]
} -result {fails fails}

# LOAD STEP
# The step at 100 us: 1.2 V before, a 60 mV dip at 100.1 us that recovers linearly by 100.5 us, so VOUT
# enters 1 % of 1.2 V 0.42 us after the step. A 20 mV overshoot follows the falling edge at 110 us.

proc loadstep_case {before} {
    set stand_in "vtiming timing 0 100u
rtiming timing 0 1k
vvout vout 0 [pwl [list 0 0 20u $before 100u $before 100.1u [expr {$before - 0.06}] 100.5u 1.2 110u 1.2 110.1u 1.22 111u 1.2 120u 1.2]]"
    deck_case loadstep $stand_in {before_step_pct undershoot_mv settle_ns overshoot_mv}
}

test loadstep-1 {undershoot, settling and overshoot of a regulating run} -body {
    loadstep_case 1.2
} -result {before_step_pct 0.00 undershoot_mv 60.00 settle_ns 420.00 overshoot_mv 20.00}

test loadstep-2 {no figure when the loop is stuck before the step, high or low} -body {
    list [loadstep_case 1.55] [loadstep_case 1.0]
} -result {fails fails}

test loadstep-3 {the macro's deck measures the step as the load step bench does} -body {
    string equal [control_section macro_loadstep] [control_section loadstep]
} -result 1

# MODE SWITCH
# MODE changes at 40 us; VOUT rises 30 mV by 45 us and is back at 60 us.

proc modeswitch_case {before {peak 0.03}} {
    set stand_in "vvout vout 0 [pwl [list 0 0 20u $before 40u $before 45u [expr {$before + $peak}] 60u $before 600u $before]]"
    deck_case modeswitch $stand_in {before_edge_pct dv_mv outside_ns}
}

test modeswitch-1 {excursion of a regulating run, up or down} -body {
    list [modeswitch_case 1.2] [modeswitch_case 1.2 -0.05]
} -result {{before_edge_pct 0.00 dv_mv 30.00 outside_ns 0.00} {before_edge_pct 0.00 dv_mv 50.00 outside_ns 5600.00}}

test modeswitch-2 {no figure when VOUT sits at the supply before the edge} -body {
    modeswitch_case 1.8
} -result fails

test modeswitch-3 {no figure when VOUT sits low before the edge, or 4 % off in either direction} -body {
    list [modeswitch_case 0.6] [modeswitch_case 1.152] [modeswitch_case 1.248]
} -result {fails fails fails}

# LINE STEP
# VIN falls at 100 us and rises at 140 us. VOUT dips 60 mV after the fall and rises 18 mV after the rise,
# or the other way round, so the worst is 5 % of 1.2 V in either order.

proc linestep_case {before fall rise} {
    set stand_in "vvout vout 0 [pwl [list 0 0 20u $before 100u $before 100.5u [expr {$before + $fall}] 110u $before 140u $before 140.5u [expr {$before + $rise}] 150u $before 180u $before]]"
    deck_case linestep $stand_in {fall_pct rise_pct line_dev_pct}
}

test linestep-1 {worst excursion after either step, in either order} -body {
    list [linestep_case 1.2 -0.06 0.018] [linestep_case 1.2 0.018 -0.06]
} -result {{fall_pct 5.00 rise_pct 1.50 line_dev_pct 5.00} {fall_pct 1.50 rise_pct 5.00 line_dev_pct 5.00}}

test linestep-2 {no figure when VOUT does not regulate before the step, high or low} -body {
    list [linestep_case 1.5 -0.06 0.018] [linestep_case 1.0 -0.06 0.018]
} -result {fails fails}

# START-UP PEAK
# The run ends at 150 us. The 100 ns ramp peaks 10 mV over 1.2 V, the 10 us ramp (the dip's regulator
# before 60 us) 15 mV, the long ramp 5 mV, EN 20 mV after 30 us, and the dip's return 100 mV after 80 us.
# A higher VOUT before EN or during the dip must not count as a start.

proc peak_case {dip_low {end 1.2} {level 1.2}} {
    set stand_in ".param ramp=100u back=10u
.csparam stop={max(1e-6 + ramp, 80e-6 + back) + 60e-6}
vshort vout_short 0 [pwl [list 0 0 2u 0 5u [expr {$level + 0.01}] 10u $level 130u $level 150u $end]]
vlong vout_long 0 [pwl [list 0 0 60u 1.1 100u [expr {$level + 0.005}] 110u $level 130u $level 150u $end]]
venable vout_enable 0 [pwl [list 0 0 20u 1.3 29u 1.3 30u 0 35u [expr {$level + 0.02}] 40u $level 130u $level 150u $end]]
vdip vout_dip 0 [pwl [list 0 0 10u [expr {$level + 0.015}] 20u $level 60u $level 62u $dip_low 80u $dip_low 85u 1.3 95u 1.2 130u 1.2 150u $end]]"
    deck_case startup_peak $stand_in {short_mv mid_mv long_mv enable_mv dip_mv start_mv return_mv}
}

test startup_peak-1 {the worst start and the dip's return apart} -body {
    peak_case 1.0
} -result {short_mv 10.00 mid_mv 15.00 long_mv 5.00 enable_mv 20.00 dip_mv 100.00 start_mv 20.00 return_mv 100.00}

test startup_peak-2 {starts that never pass 1.2 V count zero, not a negative figure} -body {
    peak_case 1.0 1.17 1.17
} -result {short_mv -20.00 mid_mv -15.00 long_mv -25.00 enable_mv -10.00 dip_mv 100.00 start_mv 0.00 return_mv 100.00}

test startup_peak-3 {no figure when the dip leaves VOUT in the 3 % band, or when a case ends off regulation} -body {
    list [lindex [peak_case 1.17] 0] [lindex [peak_case 1.0 1.1] 0]
} -result {fails fails}

# CORE START-UP DECK
# The core start-up bench keeps its figure lines, which read the records that its deck writes.

proc deck_lines {bench {values {}}} {
    set channel [open [file join $::root benches $bench.sp]]
    set text [read $channel]
    close $channel
    set lines {}
    foreach {- line} [regexp -all -inline -line {^echo "([^"]*)" >>? figures\.txt$} $text] {
        lappend lines [string map $values $line]
    }
    return $lines
}

proc bench_folder {lines} {
    set folder [file join [temporaryDirectory] bench_case]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder figures.txt] w]
    puts $channel [join $lines \n]
    close $channel
    return $folder
}

proc bench_result {folder} {
    if {[catch {measure::figures $folder} result]} {
        return [list fails $result]
    }
    lassign $result values order
    set text {}
    foreach name $order {
        lappend text $name [format %.2f [dict get $values $name]]
    }
    return $text
}

# CORE START-UP
# Running cores draw 40 uA in low-power and 100 uA in fast mode. Each ramped current rises from 1 uA at its
# start to FINAL as FINAL - (FINAL - 1 uA) exp(-(t - start)/1 us). The 10 % band is entered
# ln((FINAL - 1 uA)/(0.1 FINAL)) after the start: 2.277 us for 40 uA, 2.293 us for 100 uA. T95 is 1.095 us
# for the 100 ns ramps and 96 us for the 100 us ramps.

proc startup_record {folder name start final} {
    set times {}
    set values {}
    for {set k 0} {$k <= 1500} {incr k} {
        set t [expr {$k * 1e-7}]
        set x [expr {($t - $start) / 1e-6}]
        set i [expr {$x < 0 ? 1e-6 : $final - ($final - 1e-6) * exp(-$x)}]
        lappend times $t
        lappend values [expr {-$i}]
    }
    set path [write_signal $name.$folder $times $values]
    file copy -force $path [file join [temporaryDirectory] $folder $name]
    lappend ::written [file join [temporaryDirectory] $folder $name]
}

proc startup_case {fast slow fast_hi slow_hi {fast_hi_start 2e-6}} {
    set folder [bench_folder [deck_lines core_startup {$&low_hi 90e-6 $&high_hi 110e-6 $&low 36e-6 $&high 44e-6}]]
    startup_record bench_case core_fast.txt 2e-6 $fast
    startup_record bench_case core_slow.txt 97e-6 $slow
    startup_record bench_case core_fast_hi.txt $fast_hi_start $fast_hi
    startup_record bench_case core_slow_hi.txt 97e-6 $slow_hi
    bench_result $folder
}

# 1.095 us + 2.277 us, 96 us + 3.277 us, and the same for 100 uA
test core_startup-1 {the later of four ramps is the slow ramp in fast mode} -body {
    startup_case 40e-6 40e-6 100e-6 100e-6
} -result {fast_us 3.18 slow_us 3.28 fast_hi_us 3.20 slow_hi_us 3.29 start_us 3.29}

# the fast-mode 100 ns ramp starting at 5 us: 3.905 us + 2.293 us
test core_startup-4 {the later of four ramps is the fast ramp in fast mode} -body {
    startup_case 40e-6 40e-6 100e-6 100e-6 5e-6
} -result {fast_us 3.18 slow_us 3.28 fast_hi_us 6.20 slow_hi_us 3.29 start_us 6.20}

test core_startup-2 {a core 15 % low, inside the old 20 % band, gives no figure in either mode} -body {
    list [lindex [startup_case 34e-6 40e-6 100e-6 100e-6] 0] [lindex [startup_case 40e-6 40e-6 100e-6 85e-6] 0]
} -result {fails fails}

test core_startup-3 {a core that starts in low-power mode but not in fast mode gives no figure} -body {
    lindex [startup_case 40e-6 40e-6 1e-6 100e-6] 0
} -result fails

test core_startup-5 {a core that stays off after either ramp in low-power mode gives no figure} -body {
    list [lindex [startup_case 1e-6 40e-6 100e-6 100e-6] 0] [lindex [startup_case 40e-6 1e-6 100e-6 100e-6] 0]
} -result {fails fails}

file delete -force [file join [temporaryDirectory] bench_case]
file delete {*}[lsort -unique $written]
file delete -force [file join [temporaryDirectory] figures_case]
file delete -force [file join [temporaryDirectory] deck_case]
cleanupTests
file delete -force $scratch

