#!/usr/bin/env tclsh
# Draws the datasheet's curves from the last whole sign-off run: tclsh scripts/plots.tcl [RUN_FOLDER]

set root [file dirname [file dirname [file normalize [info script]]]]
set run [expr {$argc ? [lindex $argv 0] : [file join $root build signoff dunrail spec]}]
set out [file join $root doc plots]
file mkdir $out

proc need {path} {
    if {![file readable $path]} {
        puts stderr "plots.tcl: missing $path; run the whole sign-off first"
        exit 1
    }
    return $path
}

proc gnuplot {script} {
    set channel [open "|gnuplot 2>@stderr" w]
    puts $channel $script
    close $channel
}

set style {
set terminal pngcairo size 720,420 font ",10" noenhanced
set grid
set key top right
}

# SYSTEM TRANSIENT
gnuplot "$style
set output '[file join $out system.png]'
set title 'VOUT through enable, both modes and the load range (tt, schematic); 100 ns load edges run off the scale'
set xlabel 'time (us)'
set ylabel 'VOUT (V)'
set yrange \[1.1:1.3\]
plot '[need [file join $run system tt vout.txt]]' every ::1 using (\$1*1e6):2 with lines lw 1.5 title 'VOUT'
"

# LOAD STEP
set curves {}
foreach corner {tt ss_cold ff_hot} {
    lappend curves "'[need [file join $run loadstep $corner vout.txt]]' every ::1 using ((\$1-100e-6)*1e9):2 with lines lw 1.5 title '$corner'"
}
gnuplot "$style
set output '[file join $out loadstep.png]'
set title '1 to 9 mA in 100 ns and back, fast mode (schematic)'
set xlabel 'time from the rising edge (ns)'
set ylabel 'VOUT (V)'
set xrange \[-500:12000\]
plot [join $curves ,]
"

# LOOP GAIN
set tables {}
foreach {point label} {tt_fast_0_iload_1m {low-power, 1 mA} tt_fast_1_iload_10m {fast, 10 mA}} {
    set folder [file join $run stability $point]
    set table [file join $out .loop_$point.txt]
    exec tclsh [file join $root scripts measure.tcl] bode [need [file join $folder fb_v.txt]] [need [file join $folder fb_i.txt]] > $table
    lappend tables $table $label
}
set gains {}
set phases {}
set colour 0
foreach {table label} $tables {
    incr colour
    lappend gains "'$table' using 1:2 with lines lw 1.5 lc $colour title '$label'"
    lappend phases "'$table' using 1:3 with lines lw 1.5 lc $colour dt 2 axes x1y2 notitle"
}
gnuplot "$style
set output '[file join $out loopgain.png]'
set title 'Loop gain at FB, double injection (tt, schematic); dashed: phase'
set logscale x
set xlabel 'frequency (Hz)'
set ylabel 'gain (dB)'
set y2label 'phase (degrees)'
set y2tics
set ytics nomirror
set xrange \[1e3:1e9\]
plot [join [concat $gains $phases] ,]
"
foreach {table label} $tables {file delete $table}

# SUPPLY REJECTION
set curves {}
foreach corner {tt ss_cold ff_hot} {
    lappend curves "'[need [file join $run psrr $corner psrr.txt]]' every ::1 using 1:2 with lines lw 1.5 title '$corner'"
}
gnuplot "$style
set output '[file join $out psrr.png]'
set title 'Supply rejection, fast mode at 10 mA (schematic)'
set logscale x
set xlabel 'frequency (Hz)'
set ylabel 'rejection (dB)'
set xrange \[1e3:1e8\]
plot [join $curves ,]
"
