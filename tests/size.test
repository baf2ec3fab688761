package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] scratch.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts size.tcl]
set script [file join $root scripts size.tcl]
set budget [file join $root tests cases size_plan.params]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

proc test_model {celsius} {
    dict create vth 0.5 n 1.5 ispec 1e-7 theta 0.0 cgg 5e-3 ut [size::thermal_voltage $celsius]
}

proc run {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $status $output
}

proc edited_params {name from to} {
    set channel [open $::budget]
    set text [read $channel]
    close $channel
    set path [makeFile "" $name]
    set channel [open $path w]
    puts -nonewline $channel [regsub -line $from $text $to]
    close $channel
    return $path
}

# DEVICE MODEL
# UT = 8.617333e-5 * (273.15 + T): 25.865 mV at 27 C, 30.863 mV at 85 C and
# 20.091 mV at -40 C.

test model-1 {current at Vth in saturation is Ispec * W/L * ln(2)^2} -body {
    # 1e-7 * 10 * 0.480453 = 0.480453 uA
    near [size::drain_current [test_model 27] 10 0.5 1.0] 0.480453e-6 1e-5
} -result 1

test model-2 {gm/Id and gm at IC = 1, 27 C} -body {
    # Id = 1e-7 * 10 * 1 = 1 uA, so IC = 1
    # gm/Id = (1 - exp(-1)) / (1.5 * 0.025865) = 0.632121 / 0.038797 = 16.293 /V
    # gm = 16.293 * 1 uA = 16.293 uS
    set point [size::operating_point [test_model 27] 10 1.0 1e-6]
    list [near [dict get $point gmid] 16.293 1e-3] [near [dict get $point gm] 16.293e-6 1e-3] \
        [near [dict get $point ic] 1.0 1e-3]
} -result {1 1 1}

test model-3 {gm/Id at IC = 4 and the EKV saturation voltage} -body {
    # gm/Id = (1 - exp(-2)) / 2 / 0.038797 = 11.143 /V
    # Vdsat = 0.025865 * (2 * sqrt(4.25) + 3) = 0.025865 * 7.1231 = 0.18424 V
    set point [size::operating_point [test_model 27] 10 1.0 4e-6]
    list [near [dict get $point gmid] 11.143 1e-3] [near [dict get $point vdsat] 0.18424 1e-3]
} -result {1 1}

test model-4 {gm/Id capped at 0.9/(n UT) at 85 C} -body {
    # IC = 1e-4, so the model gives about 1/(n UT) = 1 / (1.5 * 0.030863) = 21.60 /V
    # cap = 0.9 / (1.5 * 0.030863) = 19.441 /V
    set point [size::operating_point [test_model 85] 10 1.0 1e-10]
    list [near [dict get $point gmid] 19.441 1e-4] \
        [near [size::gm_over_id_cap [test_model 85]] 19.441 1e-4]
} -result {1 1}

test model-5 {gm/Id capped at 0.9/(n UT) at -40 C} -body {
    # cap = 0.9 / (1.5 * 0.020091) = 29.864 /V, against about 33.18 /V uncapped
    set point [size::operating_point [test_model -40] 10 1.0 1e-10]
    list [near [dict get $point gmid] 29.864 1e-4] [expr {[dict get $point gmid] < 33.0}]
} -result {1 1}

test model-6 {the cap leaves strong inversion alone} -body {
    # IC = 1 at 85 C: (1 - exp(-1)) / (1.5 * 0.030863) = 13.654 /V, under 19.441
    near [dict get [size::operating_point [test_model 85] 10 1.0 1e-6] gmid] 13.654 1e-3
} -result 1

test model-7 {a current the device cannot carry fails} -body {
    size::gate_voltage [dict replace [test_model 27] theta 1.0] 1 1.0 1.0
} -returnCodes error -match glob -result {cannot carry*}

# LOOP FIGURES
# Fast-mode plan numbers: gm1 0.14 mS, gm9 1.45 mS, gm2 60 mS, Cc 4 pF,
# C1 2.5 pF, CL 100 pF, CA 0.2 pF, beta 0.75.

test loop-1 {unity gain gm1/(2 pi Cc)} -body {
    # 24e-6 / (2 pi * 4e-12) = 954.93 kHz
    near [size::unity_gain_hz 24e-6 4e-12] 954.93e3 1e-4
} -result 1

test loop-2 {LHP zero gm9/(2 pi (Cc + CA))} -body {
    # 0.24e-3 / (2 pi * 4.2e-12) = 9.0946 MHz
    near [size::zero_hz 0.24e-3 4e-12 0.2e-12] 9.0946e6 1e-4
} -result 1

test loop-3 {split pole gm2 Cc/(2 pi C1 CL)} -body {
    # 5.6e-3 * 4e-12 / (2 pi * 2.5e-12 * 100e-12) = 14.260 MHz
    near [size::split_pole_hz 5.6e-3 4e-12 2.5e-12 100e-12] 14.260e6 1e-4
} -result 1

test loop-4 {omega0 and zeta of the complex pair} -body {
    # omega0 = sqrt(60e-3 * 1.45e-3 / (2.5e-12 * 100e-12)) = sqrt(3.48e17) = 5.8992e8 rad/s (93.89 MHz)
    # zeta = sqrt(1.45e-3 * 2.5e-12 * 100e-12 / 60e-3) / (2 * 4e-12) = 2.4580e-12 / 8e-12 = 0.30725
    list [near [size::omega0 60e-3 1.45e-3 2.5e-12 100e-12] 5.8992e8 1e-4] \
        [near [size::zeta 60e-3 1.45e-3 2.5e-12 4e-12 100e-12] 0.30725 1e-4]
} -result {1 1}

test loop-5 {phase margin from zeta} -body {
    # zeta 0.5: atan(1 / sqrt(sqrt(1.25) - 0.5)) = atan(1.27202) = 51.827 deg
    # zeta 0.30725: atan(0.6145 / sqrt(sqrt(1.035646) - 0.188805)) = atan(0.67577) = 34.047 deg
    list [near [size::margin_from_zeta 0.5] 51.827 1e-4] [near [size::margin_from_zeta 0.30725] 34.047 1e-3]
} -result {1 1}

test loop-6 {outer-loop gain at omega0} -body {
    # omega_u = 0.14e-3 / 4e-12 = 3.5e7 rad/s
    # 0.75 * 3.5e7 / (4 * 0.30725^2 * 5.8992e8) = 2.625e7 / 2.2276e8 = 0.11784, so -18.574 dB
    near [size::outer_gain_db 0.75 3.5e7 0.30725 5.8992e8] -18.574 1e-3
} -result 1

test loop-7 {fT factor} -body {
    # 2 GHz / (1 GHz * 4 / 104) = 52
    near [size::ft_factor 2e9 1e9 4e-12 100e-12] 52.0 1e-9
} -result 1

test loop-8 {equation 8 factor} -body {
    # CL Cc/(CL + Cc) = 3.84615 pF
    # 4 * 60e-3 * 4e-12 * (3.84615e-12 + 0.2e-12) / (2.5e-12 * 104e-12) = 14.940 mS
    # 1.45e-3 / 14.940e-3 = 0.097057
    near [size::equation8_factor 1.45e-3 60e-3 4e-12 2.5e-12 100e-12 0.2e-12] 0.097057 1e-4
} -result 1

# BUDGET

test budget-1 {quiescent totals of the budget} -body {
    # low-power: 2 + 1 + 11 + 7.5 + 2 + 2 + 20 = 45.5 uA
    # fast: 12 + 6 + 66 + 45 + 2 + 2 + 20 + 90 + 10 = 253 uA
    set params [size::read_params $budget]
    list [near [size::quiescent $params lp] 45.5e-6 1e-9] [near [size::quiescent $params fast] 253e-6 1e-9]
} -result {1 1}

test budget-2 {M9 carries the mirror branch plus I_cg} -body {
    # 2 uA / 2 + 10 uA = 11 uA, and 12 uA / 2 + 60 uA = 66 uA
    set params [size::read_params $budget]
    list [near [size::device_current $params lp m9] 11e-6 1e-9] [near [size::device_current $params fast m9] 66e-6 1e-9]
} -result {1 1}

test budget-3 {the script runs on the budget and marks every check} -body {
    lassign [run $budget] status output
    list $status [regexp -all -line {(OK|LOW)$} $output] [regexp {quiescent total\s+45.500 uA} $output] \
        [regexp {quiescent total\s+253.000 uA} $output]
} -result {0 21 1 1}

# PARAMETER FILE

test params-1 {a missing key stops the script} -body {
    lassign [run [edited_params missing.params {^cc = .*$} ""]] status output
    list $status [string trim $output]
} -result {1 {size.tcl: missing.params: missing key 'cc'}}

test params-2 {an unknown key stops the script} -body {
    lassign [run [edited_params unknown.params {^cc = (.*)$} "cc = \\1\ncc_extra = 1"]] status output
    list $status [string trim $output]
} -result {1 {size.tcl: unknown.params:24: unknown key 'cc_extra'}}

test params-3 {a value that is not a number stops the script} -body {
    lassign [run [edited_params garbled.params {^cc = .*$} "cc = 4p"]] status output
    list $status [string trim $output]
} -result {1 {size.tcl: garbled.params:23: key 'cc' has value '4p', which is not a number}}

test params-4 {a line that is not key = value stops the script} -body {
    lassign [run [edited_params broken.params {^cc = .*$} "cc 4e-12"]] status output
    list $status [string trim $output]
} -result {1 {size.tcl: broken.params:23: expected 'key = value', got 'cc 4e-12'}}

test params-5 {a repeated key stops the script} -body {
    lassign [run [edited_params twice.params {^(cc = .*)$} "\\1\n\\1"]] status output
    list $status [string trim $output]
} -result {1 {size.tcl: twice.params:24: key 'cc' given twice}}

cleanupTests
file delete -force $scratch
