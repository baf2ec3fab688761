package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] scratch.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set binary [file join [temporaryDirectory] dunrail.vvp]

# The model is compiled once; every test fails if it does not build
set built [expr {![catch {exec iverilog -g2012 -o $binary [file join $root model dunrail.sv] 2>@1} message]}]
if {!$built} {
    puts "iverilog: $message"
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Runs the model on a parameter file and returns its exit status and figures
proc run {params arguments} {
    global binary built
    if {!$built} {
        error "the model did not build"
    }
    set status [catch {exec vvp -n $binary +params=[file join $::cases $params] {*}$arguments 2>@1} output]
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(model_\w+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    list $status $figures $output
}

# Settled runs last 2 us, so that the transient's own equilibrium shows at the end if it differs from
# the DC solution that the run starts from
proc settled {params vin load mode} {
    run $params [list +vin=$vin +load_low=$load +load_high=$load +step_at=-1 +edge=1e-9 +width=1e-6 \
        +mode=$mode +mode_at=-1 +stop=2e-6]
}

proc both_near {figures expected} {
    expr {[near [dict get $figures model_vout_start] $expected 20e-6]
          && [near [dict get $figures model_vout_end] $expected 20e-6]}
}

# HAND-WORKED PARAMETER SET
# model_hand.params: MP's table gives 20 mA/V above Vsg 0.5 V once Vsd is 0.5 V or more, and falls
# linearly to zero as Vsd goes to zero. The divider is 60 kOhm with beta 0.75, REF 0.9 V and X held at
# 1.0 V in the block simulation. Low-power mode: tail 2.5 uA, gm 25 uS, gx 0.5 uS, no bleed. Fast mode:
# tail 10 uA, gm 100 uS, gx 1 uS, 100 uA of bleed.

test model-dc-fast {DC output with the stage's finite gain, fast mode} -body {
    # MP carries 1 mA + 0.1 mA of bleed + 1.2032 / 60k = 1.120054 mA, so Vsg = 0.5 + 1.120054 / 20 =
    # 0.5560027 V and X = 1.8 - 0.5560027 = 1.2439973 V.
    # The stage must then give 1 uS * 0.2439973 V = 0.2439973 uA, so 10 uA * tanh(100 uS * dFB / 10 uA)
    # = 0.2439973 uA, dFB = 0.1 V * atanh(0.02439973) = 2.440457 mV, and VOUT = 0.902440457 / 0.75 =
    # 1.203254 V. With infinite gain it would be 1.2 V.
    lassign [settled model_hand.params 1.8 1e-3 1] status figures
    list $status [both_near $figures 1.203254]
} -result {0 1}

test model-dc-lp {DC output in low-power mode takes the low-power parameters} -body {
    # 0.5 mA + 1.20731 / 60k = 0.5201219 mA, Vsg = 0.5260061 V, X = 1.2739939 V. The stage gives
    # 0.5 uS * 0.2739939 V = 0.1369970 uA: dFB = 2.5 uA / 25 uS * atanh(0.0547988) = 5.485363 mV, and
    # VOUT = 0.905485363 / 0.75 = 1.207314 V.
    lassign [settled model_hand.params 1.8 0.5e-3 0] status figures
    list $status [both_near $figures 1.207314]
} -result {0 1}

test model-dropout {dropout: X at its floor, MP in triode} -body {
    # VIN 1.5 V and 10 mA in fast mode. The stage would need Vsg 1.343 V, past the floor of X (0.2 V,
    # Vsg 1.3 V), so X sits on the floor and MP's triode current sets VOUT:
    # (1.5 - VOUT) / 0.5 * 20 mA/V * 0.8 V = 10.1 mA + VOUT / 60k, so VOUT = 37.9 m / 32.016667 m =
    # 1.183758 V.
    lassign [settled model_hand.params 1.5 10e-3 1] status figures
    list $status [both_near $figures 1.183758]
} -result {0 1}

test model-slew-x {X rises at the common-gate and pair currents over its capacitance} -body {
    # The load falls from 9 mA to 0 in 1 ns. VOUT rises, Cc lifts A by more than M9's 21 mV of overdrive
    # (2 * 105 uA * 0.2 ns / 2 pF) and cuts M9 off. X then takes M11's 100 uA and M6's 5 to 10 uA into
    # 1 pF of stage and 1 pF of gate: 52.5 to 55 V/us.
    lassign [run model_hand.params {+vin=1.8 +load_low=9e-3 +load_high=0 +step_at=100e-9 +edge=1e-9
        +width=1e-6 +mode=1 +mode_at=-1 +stop=200e-9}] status figures
    set rate [dict get $figures model_x_rise_v_per_us]
    list $status [expr {$rate > 52.0 && $rate < 55.5}]
} -result {0 1}

test model-slew-x-after-coarse {after the coarse step, a load edge brings back the 20 ps step} -body {
    # As model-slew-x, with the edge at 1.5 us, after 1 us of 5 ns steps
    lassign [run model_hand.params {+vin=1.8 +load_low=9e-3 +load_high=0 +step_at=1.5e-6 +edge=1e-9
        +width=1e-6 +mode=1 +mode_at=-1 +stop=1.6e-6}] status figures
    set rate [dict get $figures model_x_rise_v_per_us]
    list $status [expr {$rate > 52.0 && $rate < 55.5}]
} -result {0 1}

test model-missing-parameter {a missing parameter stops the run} -body {
    lassign [settled model_no_cc.params 1.8 1e-3 1] status figures output
    list $status [string match "*missing parameter cc*" $output]
} -result {1 1}

# PATHS OF ICG AT A RISING MODE EDGE
# model_path_source.params and model_path_sink.params: the fast-mode values of model_hand.params in both
# modes, so that the bias ramp moves nothing, and a path table that steps one path by 0.25 uA within 10 ns
# of the edge. MODE rises at 1.5 us, after the load has held still for 1 us, so the coarse step runs.
proc mode_edge {params} {
    run $params {+vin=1.8 +load_low=1e-3 +load_high=1e-3 +step_at=-1 +edge=1e-9 +width=1e-6 +mode=0
        +mode_at=1.5e-6 +stop=4e-6}
}

test model-path-source {M11's path 0.25 uA up pulls VOUT down} -body {
    # Before the edge VOUT is 1.203254 V, as in model-dc-fast. X stays at 1.2440001 V (MP's current moves
    # by 0.06 uA), so the stage still gives 0.2440001 uA into 1 uS, now with 0.25 uA more from M11: the
    # pair must take 0.0059999 uA from X. dFB = 0.1 V * atanh(-0.00059999) = -0.059999 mV and
    # VOUT = 0.899940 / 0.75 = 1.199920 V.
    lassign [mode_edge model_path_source.params] status figures
    list $status [near [dict get $figures model_vout_start] 1.203254 20e-6] \
        [near [dict get $figures model_vout_end] 1.199920 20e-6] \
        [expr {[dict get $figures model_mode_dv_mv] >= 3.32}]
} -result {0 1 1 1}

test model-path-sink {M10's path 0.25 uA up lifts VOUT} -body {
    # X at 1.2439945 V gives 0.2439945 uA into gx, and M10 takes 0.25 uA more from A, so the pair gives
    # 0.4939945 uA: dFB = 0.1 V * atanh(0.04939945) = 4.94397 mV and VOUT = 0.904944 / 0.75 = 1.206592 V.
    lassign [mode_edge model_path_sink.params] status figures
    list $status [near [dict get $figures model_vout_end] 1.206592 20e-6]
} -result {0 1}

test model-path-missing {a parameter file without path tables stops the run} -body {
    lassign [settled model_no_paths.params 1.8 1e-3 1] status figures output
    list $status [string match "*missing parameter path_count*" $output]
} -result {1 1}

test model-path-order {path times that do not increase stop the run} -body {
    lassign [mode_edge model_path_order.params] status figures output
    list $status [string match "*path_time_2 does not increase*" $output]
} -result {1 1}

# TRACES OF THE MODEL BENCH
# The bench's own fail stops the run; here it raises an error that the test reads.

proc fail {message} {
    error $message
}
source [file join $root benches trace.tcl]

test trace-1 {two columns become a flat list of time and value} -body {
    trace [makeFile "0 1e-6\n1e-9 2e-6\n3e-9 -4e-6" trace_good.txt]
} -result {0 1e-6 1e-9 2e-6 3e-9 -4e-6}

test trace-2 {a garbled line fails} -body {
    trace [makeFile "0 1e-6\n1e-9 2e-6 5\n3e-9 -4e-6" trace_garbled.txt]
} -returnCodes error -match glob -result {*trace_garbled.txt: unreadable line '1e-9 2e-6 5'}

test trace-3 {a file with one point is no trace} -body {
    trace [makeFile "0 1e-6" trace_short.txt]
} -returnCodes error -match glob -result {*trace_short.txt: no trace}

test resample-1 {straight lines between the points, on both sides of a corner} -body {
    lmap value [resample {0 0 1e-6 10 3e-6 -10} {0 0.25e-6 1e-6 2e-6 2.5e-6 3e-6}] {format %.3f $value}
} -result {0.000 2.500 10.000 0.000 -5.000 -10.000}

test resample-2 {a time after the trace's end fails} -body {
    resample {0 0 1e-6 10} {0.5e-6 2e-6}
} -returnCodes error -result {the trace does not reach 2e-06 s}

test resample-3 {a time before the trace's start fails} -body {
    resample {1e-6 0 2e-6 10} {0.5e-6}
} -returnCodes error -result {the trace does not reach 5e-07 s}

cleanupTests
