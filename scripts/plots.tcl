#!/usr/bin/env tclsh
# tclsh scripts/plots.tcl [RUNS_FOLDER], after the signoff sim runs of `make plots`

set root [file dirname [file dirname [file normalize [info script]]]]
set runs [expr {$argc ? [file normalize [lindex $argv 0]] : [file join $root build signoff]}]
set out [file join $root doc plots]
set measure [file join $root scripts measure.tcl]

proc fail {message} {
    puts stderr "plots.tcl: $message"
    exit 1
}

if {[auto_execok gnuplot] eq ""} {
    fail "gnuplot is not installed (Debian package gnuplot-nox)"
}

proc need {path} {
    if {![file readable $path] || [file size $path] == 0} {
        fail "missing $path; run make plots"
    }
    return $path
}

# The one run folder of BENCH whose name matches PATTERN, under the signoff sim folder RUN
proc point {run bench pattern} {
    set found [glob -nocomplain -type d -directory [file join $::runs $run spec $bench] $pattern]
    if {[llength $found] != 1} {
        fail "[llength $found] run folders of $bench match $pattern under [file join $::runs $run]"
    }
    return [lindex $found 0]
}

# Corner and view of a run folder, from the header signoff writes into its deck and cells
proc label {folder} {
    set channel [open [need [file join $folder run.sp]]]
    set first [gets $channel]
    close $channel
    if {![regexp {^\* run at ([A-Za-z0-9_]+),} $first -> corner]} {
        fail "[file join $folder run.sp] does not name its corner"
    }
    set channel [open [need [file join $folder cells.spice]]]
    set cells [read $channel]
    close $channel
    set drawn [regexp -all -line {^\* dunrail_(core|pass|divider|cout), extracted} $cells]
    if {$drawn == 4} {
        return "$corner, leaves extracted"
    }
    if {[string match "*\n* dunrail_core, extracted*" $cells]} {
        return "$corner, core extracted"
    }
    return "$corner, schematic"
}

# Every run behind one picture must have the same corner and view.
proc common_label {folders} {
    set labels [lsort -unique [lmap folder $folders {label $folder}]]
    if {[llength $labels] != 1} {
        fail "runs of one picture differ in corner or view: [join $labels {; }]"
    }
    return [lindex $labels 0]
}

proc gnuplot {name script} {
    set path [file join $::out $name]
    set channel [open "|gnuplot 2>@stderr" w]
    puts $channel "$::style\nset output '$path'\n$script"
    if {[catch {close $channel} message]} {
        fail "gnuplot failed on $name: $message"
    }
    if {![file exists $path] || [file size $path] == 0} {
        fail "gnuplot wrote no $name"
    }
    puts "$name: [file size $path] bytes"
}

set style {
set terminal pngcairo size 720,420 font ",9" noenhanced
set grid
set key top right
}

file mkdir $out

# LOAD STEP
set fast [point plots_modes load_step tt_fast_1*]
set low [point plots_modes load_step tt_fast_0*]
gnuplot load_step.png "
set multiplot layout 1,2 title 'Load steps with 100 ns edges ([common_label [list $fast $low]])'
set xlabel 'time from the rising edge (us)'
set ylabel 'VOUT (V)'
set xrange \[-2:18\]
set title 'fast mode, 1 to 9 mA'
plot '[need $fast/vout.txt]' skip 1 using ((\$1-60e-6)*1e6):2 with lines lw 1.5 lc 1 notitle
set title 'low-power mode, 0.1 to 1 mA'
plot '[need $low/vout.txt]' skip 1 using ((\$1-60e-6)*1e6):2 with lines lw 1.5 lc 2 notitle
unset multiplot
"

# LINE STEP
set fast [point plots_modes line_step tt_fast_1*]
set low [point plots_modes line_step tt_fast_0*]
gnuplot line_step.png "
set multiplot layout 2,1 title 'VIN from 1.5 to 1.98 V in 1 us and back ([common_label [list $fast $low]])'
set xrange \[-5:35\]
set lmargin 10
set ylabel 'VIN (V)'
set yrange \[1.4:2.1\]
set ytics 0.2
set format x ''
set size 1,0.3
set origin 0,0.62
plot '[need $fast/line.txt]' skip 1 using ((\$1-60e-6)*1e6):2 with lines lw 1.5 lc 8 notitle
set format x '%g'
set xlabel 'time from the rising edge (us)'
set ylabel 'VOUT (V)'
set autoscale y
set ytics autofreq
set size 1,0.62
set origin 0,0
plot '$fast/line.txt' skip 1 using ((\$1-60e-6)*1e6):3 with lines lw 1.5 lc 1 title 'fast mode, 10 mA', \\
     '[need $low/line.txt]' skip 1 using ((\$1-60e-6)*1e6):3 with lines lw 1.5 lc 2 title 'low-power mode, 1 mA'
unset multiplot
"

# LOOP GAIN
# The double-injection loop gain at FB of the stability bench, from the probe data it writes.
foreach {mode fast loads} {fast 1 {100u 1m 10m} lp 0 {10u 100u 1m}} {
    set folders {}
    set tables {}
    foreach load $loads {
        set folder [point plots_stability stability tt_fast_${fast}_iload_$load]
        set table [file join $out .loop_${mode}_$load.txt]
        if {[catch {exec tclsh $measure bode [need $folder/fb_v.txt] [need $folder/fb_i.txt] > $table} message]} {
            fail "measure.tcl bode on $folder: $message"
        }
        lappend folders $folder
        lappend tables $table $load
    }
    set gains {}
    set phases {}
    set colour 0
    foreach {table load} $tables {
        incr colour
        set current [string map {u " uA" m " mA"} $load]
        lappend gains "'$table' using 1:2 with lines lw 1.5 lc $colour title '$current'"
        lappend phases "'$table' using 1:3 with lines lw 1.5 lc $colour notitle"
    }
    set words [expr {$fast ? "fast mode" : "low-power mode"}]
    gnuplot loop_gain_$mode.png "
set multiplot layout 2,1 title 'Loop gain at FB, $words, double injection ([common_label $folders])'
set logscale x
set xrange \[1e3:1e9\]
set lmargin 10
set format x ''
set ylabel 'gain (dB)'
plot [join $gains ,], 0 with lines lc 0 dt 2 notitle
set format x '%.0s%c'
set xlabel 'frequency (Hz)'
set ylabel 'phase (deg)'
set key off
plot [join $phases ,]
unset multiplot
"
    foreach {table load} $tables {
        file delete $table
    }
}

# SUPPLY REJECTION
set fast [point plots_modes supply_rejection tt_fast_1*]
set low [point plots_modes supply_rejection tt_fast_0*]
gnuplot supply_rejection.png "
set title 'Supply rejection ([common_label [list $fast $low]])'
set logscale x
set xrange \[1e3:1e8\]
set format x '%.0s%c'
set xlabel 'frequency (Hz)'
set ylabel 'rejection (dB)'
plot '[need $fast/psrr.txt]' skip 1 using 1:2 with lines lw 1.5 lc 1 title 'fast mode, 10 mA', \\
     '[need $low/psrr.txt]' skip 1 using 1:2 with lines lw 1.5 lc 2 title 'low-power mode, 1 mA', \\
     0 with lines lc 0 dt 2 notitle
"

# LOAD REGULATION
# The load ramps from 50 us on; the part before is the settled start.
set fast [point plots_modes load_sweep tt_fast_1*]
set low [point plots_modes load_sweep tt_fast_0*]
gnuplot load_regulation.png "
set multiplot layout 1,2 title 'Load regulation, loads ramped over 200 us ([common_label [list $fast $low]])'
set ylabel 'VOUT (V)'
set xlabel 'load (mA)'
set title 'fast mode'
plot '[need $fast/load.txt]' skip 1 using (\$1 >= 50e-6 ? \$2*1e3 : 1/0):3 with lines lw 1.5 lc 1 notitle
set title 'low-power mode'
plot '[need $low/load.txt]' skip 1 using (\$1 >= 50e-6 ? \$2*1e3 : 1/0):3 with lines lw 1.5 lc 2 notitle
unset multiplot
"

# LINE REGULATION
set fast [point plots_modes line_sweep tt_fast_1*]
set low [point plots_modes line_sweep tt_fast_0*]
gnuplot line_regulation.png "
set title 'Line regulation, VIN ramped over 200 us ([common_label [list $fast $low]])'
set xlabel 'VIN (V)'
set ylabel 'VOUT (V)'
set key bottom right
plot '[need $fast/line.txt]' skip 1 using (\$1 >= 50e-6 ? \$2 : 1/0):3 with lines lw 1.5 lc 1 title 'fast mode, 10 mA', \\
     '[need $low/line.txt]' skip 1 using (\$1 >= 50e-6 ? \$2 : 1/0):3 with lines lw 1.5 lc 2 title 'low-power mode, 1 mA'
"

# MODE CHANGE
# The supply current less the 1 mA load is the regulator's own current, divider included. It is averaged
# over two time steps, because the trapezoidal integration rings by about 3 uA from one step to the next.
set rise [point plots_modes mode_change tt_fast_1*]
set fall [point plots_modes mode_change tt_fast_0*]
gnuplot mode_change.png "
set multiplot layout 2,1 title 'MODE changed at 1 mA load ([common_label [list $rise $fall]])'
set xrange \[-10:500\]
set lmargin 10
set format x ''
set ylabel 'VOUT (V)'
set yrange \[1.18:1.22\]
plot '[need $rise/mode.txt]' skip 1 using ((\$1-40e-6)*1e6):2 with lines lw 1.5 lc 1 title 'MODE rising', \\
     '[need $fall/mode.txt]' skip 1 using ((\$1-40e-6)*1e6):2 with lines lw 1.5 lc 2 title 'MODE falling'
set format x '%g'
set xlabel 'time from the MODE edge (us)'
set ylabel 'supply less load (uA)'
set yrange \[0:500\]
set key off
last = 0
plot '$rise/mode.txt' skip 1 using ((\$1-40e-6)*1e6):(previous = last, last = \$3, -(previous + \$3)*0.5e6 - 1000) \\
       with lines lw 1.5 lc 1, \\
     '$fall/mode.txt' skip 1 using ((\$1-40e-6)*1e6):(previous = last, last = \$3, -(previous + \$3)*0.5e6 - 1000) \\
       with lines lw 1.5 lc 2
unset multiplot
"

# START-UP
set fast [point plots_modes startup tt_fast_1*]
set low [point plots_modes startup tt_fast_0*]
gnuplot startup.png "
set multiplot layout 1,2 title 'Start-up loaded by 120 kOhm ([common_label [list $fast $low]])'
set ylabel 'V'
set yrange \[0:2\]
set key bottom right
set title 'VIN ramped in 10 us, EN tied to VIN'
set xlabel 'time (us)'
set xrange \[0:60\]
plot '[need $low/startup.txt]' skip 1 using (\$1*1e6):2 with lines lw 1.5 lc 8 title 'VIN', \\
     '$low/startup.txt' skip 1 using (\$1*1e6):3 with lines lw 1.5 lc 2 title 'VOUT, low-power', \\
     '[need $fast/startup.txt]' skip 1 using (\$1*1e6):3 with lines lw 1.5 lc 1 title 'VOUT, fast'
set title 'EN rising at 1.8 V'
set xlabel 'time from the EN edge (us)'
set xrange \[-5:55\]
plot '$low/startup.txt' skip 1 using ((\$1-30e-6)*1e6):4 with lines lw 1.5 lc 8 title 'EN', \\
     '$low/startup.txt' skip 1 using ((\$1-30e-6)*1e6):5 with lines lw 1.5 lc 2 title 'VOUT, low-power', \\
     '$fast/startup.txt' skip 1 using ((\$1-30e-6)*1e6):5 with lines lw 1.5 lc 1 title 'VOUT, fast'
unset multiplot
"

# QUIESCENT CURRENT
# The figures that the deck prints, from the run.log of each temperature's run
set folders [glob -nocomplain -type d -directory [file join $runs plots_quiescent spec quiescent_temperature] tt_temp_*]
if {[llength $folders] < 3} {
    fail "[llength $folders] temperatures in [file join $runs plots_quiescent]"
}
set table [file join $out .quiescent.txt]
set rows {}
foreach folder $folders {
    if {![regexp {tt_temp_(-?[0-9.]+)$} $folder -> temperature]} {
        fail "no temperature in the name of $folder"
    }
    set channel [open [need [file join $folder run.log]]]
    set text [read $channel]
    close $channel
    set row [list $temperature]
    foreach figure {iq_lp_ua iq_fast_ua} {
        if {![regexp -line "^$figure = (\\S+)\$" $text -> value] || ![string is double -strict $value]} {
            fail "no $figure in [file join $folder run.log]"
        }
        lappend row $value
    }
    lappend rows $row
}
set channel [open $table w]
puts $channel [join [lsort -real -index 0 $rows] \n]
close $channel
gnuplot quiescent.png "
set title 'Quiescent current with no load, divider included ([common_label $folders])'
set xlabel 'temperature (C)'
set ylabel 'low-power mode (uA)'
set y2label 'fast mode (uA)'
set ytics nomirror
set y2tics
set key top left
plot '$table' using 1:2 with linespoints lw 1.5 pt 7 lc 2 title 'low-power mode (left)', \\
     '$table' using 1:3 axes x1y2 with linespoints lw 1.5 pt 7 lc 1 title 'fast mode (right)'
"
file delete $table

# UNDERSHOOT AGAINST THE LOAD EDGE, MODEL
# The model bench's own parameters at each corner, from block simulations with the leaves extracted, and the
# model swept over the edge time of the fast-mode step. Each run takes a second or two; the same sweep on
# the transistors would take about a minute a point. The bench's transistor step at 100 ns is marked.
set table [file join $out .undershoot_edge.txt]
set marks [file join $out .undershoot_marks.txt]
set channel [open $table w]
set mark_channel [open $marks w]
set index 0
foreach corner {tt ss_cold ff_hot} {
    set folder [point plots_model model $corner]
    set header [open [need $folder/header.spice]]
    set text [read $header]
    close $header
    if {![regexp {(?n)^\.param vdd=(\S+)$} $text -> vdd]} {
        fail "$folder/header.spice gives no vdd"
    }
    set bench_log [open [need $folder/command.log]]
    set text [read $bench_log]
    close $bench_log
    if {![regexp {(?n)^transistor_undershoot_mv = (\S+)$} $text -> transistor]} {
        fail "$folder/command.log gives no transistor_undershoot_mv"
    }
    puts $mark_channel "$index 100 $transistor"
    puts $channel "# $corner"
    foreach edge {10 20 50 100 200 500 1000} {
        if {[catch {exec vvp -n [need $folder/dunrail.vvp] +params=[need $folder/model.params] +vin=$vdd \
                +load_low=1e-3 +load_high=9e-3 +step_at=1e-6 +edge=${edge}e-9 +width=10e-6 +mode=1 +mode_at=-1 \
                +stop=[expr {2e-6 + $edge * 1e-9}]} output]} {
            fail "model run at $corner with a $edge ns edge failed: $output"
        }
        if {![regexp {(?n)^model_undershoot_mv = (\S+)$} $output -> undershoot]} {
            fail "model run at $corner with a $edge ns edge gave no undershoot"
        }
        puts $channel "$edge $undershoot"
    }
    puts $channel "\n"
    incr index
}
close $channel
close $mark_channel
gnuplot undershoot_edge.png "
set title 'Fast-mode undershoot, 1 to 9 mA, against the edge time (model; transistors at 100 ns, leaves extracted)'
set xlabel 'edge time (ns)'
set ylabel 'undershoot (mV)'
set logscale x
set key top right
plot '$table' index 0 using 1:2 with linespoints lw 1.5 pt 7 lc 1 title 'tt, model', \\
     '$table' index 1 using 1:2 with linespoints lw 1.5 pt 7 lc 2 title 'ss_cold, model', \\
     '$table' index 2 using 1:2 with linespoints lw 1.5 pt 7 lc 3 title 'ff_hot, model', \\
     '$marks' every ::0::0 using 2:3 with points pt 6 ps 2 lc 1 title 'tt, transistors', \\
     '$marks' every ::1::1 using 2:3 with points pt 6 ps 2 lc 2 title 'ss_cold, transistors', \\
     '$marks' every ::2::2 using 2:3 with points pt 6 ps 2 lc 3 title 'ff_hot, transistors'
"
file delete $table $marks

# SYSTEM TRANSIENT
set folder [point plots_system system tt]
gnuplot system.png "
set title 'VOUT through the system sequence ([label $folder])'
set xlabel 'time (us)'
set ylabel 'VOUT (V)'
set yrange \[1.1:1.3\]
plot '[need $folder/vout.txt]' skip 1 using (\$1*1e6):2 with lines lw 1.5 notitle
"
