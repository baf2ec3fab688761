set root [file dirname [file dirname [file normalize [info script]]]]
set templates [file join $root benches model]

# CORNER
foreach name {SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_TEMP SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "model bench: $name is not set"
        exit 1
    }
}
set vdd $::env(SIGNOFF_VDD)
cd $::env(SIGNOFF_DIR)

# One thread a run, and the kit's binning by finger as signoff's own runs have it
set channel [open .spiceinit w]
puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10"
close $channel

proc fail {message} {
    puts stderr "model bench: $message"
    exit 1
}
source [file join $root benches trace.tcl]

# SIMULATION
# Writes DECK from its template with the includes and fields filled in, runs it, and returns the
# "name number" lines that it echoed. An ngspice error, a failed measure or a missing name fails the bench.
proc simulate {template deck expected fields} {
    global templates root vdd
    set channel [open [file join $templates $template]]
    set text [read $channel]
    close $channel
    set fields [concat [list @HEADER@ $::env(SIGNOFF_HEADER) @NETLIST@ $::env(SIGNOFF_NETLIST) @ROOT@ $root @VDD@ $vdd] $fields]
    set text [string map $fields $text]
    if {[regexp {@[A-Z_]+@} $text field]} {
        fail "$deck: field $field is not filled in"
    }
    set channel [open $deck w]
    puts -nonewline $channel $text
    close $channel

    set log [file rootname $deck].log
    if {[catch {exec ngspice -b $deck > $log 2>@1}]} {
        fail "$deck: ngspice failed, see $log"
    }
    set channel [open $log]
    set output [read $channel]
    close $channel
    foreach line [split $output \n] {
        if {[regexp {^Error|failed!?$|^Warning: .*not converge|Timestep too small} [string trim $line]]} {
            fail "$deck: '[string trim $line]', see $log"
        }
    }
    set values [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\w+) (\S+)$} $line -> name value] && [string is double -strict $value]} {
            dict set values $name $value
        }
    }
    foreach name $expected {
        if {![dict exists $values $name]} {
            fail "$deck: no value for $name, see $log"
        }
    }
    return $values
}

set parameters [dict create]
proc parameter {name value} {
    global parameters
    if {![string is double -strict $value]} {
        fail "parameter $name is '$value'"
    }
    dict set parameters $name $value
}

# PASS DEVICE
set low [format %.3f [expr {$vdd - 1.0}]]
set pass [simulate pass.sp pass.sp {pass_x_1m pass_x_9m pass_gm_1m pass_gm_9m pass_gds_1m pass_gds_9m
    pass_cgd_1m pass_cgd_9m pass_cgate_1m pass_cgate_9m r_divider} [list @VOUT_LOW@ $low]]

# The table comes back as the sweep, X, VOUT and the drain current on the sweep's grid
set vsg_step 0.02
set vsd_step 0.05
set vsg_count [expr {int(round($vdd / $vsg_step)) + 1}]
set vsd_count 21
set channel [open pass_table.txt]
gets $channel
set grid [dict create]
while {[gets $channel line] >= 0} {
    if {[llength $line] != 4} {
        fail "pass_table.txt: unreadable line '$line'"
    }
    lassign $line sweep x out current
    set i [expr {int(round(($vdd - $x) / $vsg_step))}]
    set j [expr {int(round(($vdd - $out) / $vsd_step))}]
    dict set grid $j,$i $current
}
close $channel

parameter pass_vsg_step $vsg_step
parameter pass_vsd_step $vsd_step
parameter pass_vsg_count $vsg_count
parameter pass_vsd_count $vsd_count
for {set j 0} {$j < $vsd_count} {incr j} {
    for {set i 0} {$i < $vsg_count} {incr i} {
        if {![dict exists $grid $j,$i]} {
            fail "pass table has no point at Vsd [expr {$j * $vsd_step}] V, Vsg [expr {$i * $vsg_step}] V"
        }
        parameter pass_id_${j}_$i [expr {max(0.0, [dict get $grid $j,$i])}]
    }
}
foreach name {x_1m x_9m gm_1m gm_9m gds_1m gds_9m} {
    parameter pass_$name [dict get $pass pass_$name]
}
parameter c_gd [expr {([dict get $pass pass_cgd_1m] + [dict get $pass pass_cgd_9m]) / 2}]
parameter r_divider [dict get $pass r_divider]
set xhold [dict get $pass pass_x_1m]
parameter x_hold $xhold

# FIRST STAGE, COMMON-GATE BRANCH AND BIAS, IN EACH MODE
foreach fast {0 1} mode {lp fast} {
    set stage [simulate stage.sp stage_$mode.sp {stage_offset_current stage_tail_high stage_tail_low
        core_supply vout_sink divider_ratio stage_gm stage_tau_pair stage_gx stage_cx gate_c vout_c stage_cc stage_tau_a} \
        [list @FAST@ $fast @XHOLD@ $xhold]]
    set edge [simulate edge.sp edge_$mode.sp {stage_source_peak stage_x_floor} [list @FAST@ $fast @XHOLD@ $xhold]]

    # Currents are those into the holding sources
    set tail [expr {([dict get $stage stage_tail_high] - [dict get $stage stage_tail_low]) / 2}]
    set cc [dict get $stage stage_cc]
    parameter tail_$mode $tail
    parameter offset_$mode [dict get $stage stage_offset_current]
    parameter gm1_$mode [dict get $stage stage_gm]
    parameter gx_$mode [dict get $stage stage_gx]
    parameter cx_$mode [dict get $stage stage_cx]
    parameter tau_a_$mode [dict get $stage stage_tau_a]
    parameter tau_pair_$mode [dict get $stage stage_tau_pair]
    parameter cg_$mode [expr {[dict get $edge stage_source_peak] - $tail / 2 - [dict get $stage stage_offset_current]}]
    parameter core_$mode [expr {-[dict get $stage core_supply]}]
    parameter bleed_$mode [expr {-[dict get $stage vout_sink] - 1.2 / [dict get $pass r_divider]}]
    parameter x_floor_$mode [dict get $edge stage_x_floor]
    set c_gate($mode) [dict get $stage gate_c]
    set c_vout($mode) [dict get $stage vout_c]
    set cc_mode($mode) $cc
    set beta [expr {[dict get $stage divider_ratio] / 1.2}]
}
parameter cc [expr {($cc_mode(lp) + $cc_mode(fast)) / 2}]
parameter c_gate [expr {($c_gate(lp) + $c_gate(fast)) / 2}]
parameter c_load [expr {$c_vout(fast) - [dict get $parameters cc] - [dict get $parameters c_gd]}]
parameter x_floor [expr {max([dict get $parameters x_floor_lp], [dict get $parameters x_floor_fast])}]
parameter beta $beta
parameter vref 0.9

# The ramp is long at the slow corner, so MODE falls late enough for the rise to finish there
set fall 500e-6
set ramp [simulate ramp.sp ramp.sp {ramp_rise_10 ramp_rise_50 ramp_rise_90 ramp_fall_10 ramp_fall_50 ramp_fall_90} \
    [list @XHOLD@ $xhold @FALL@ $fall @FALL_LESS@ [expr {$fall - 10e-6}] @FALL_AFTER@ [expr {$fall + 2e-6}] \
         @STOP@ [expr {$fall + 500e-6}]]]
dict for {name value} $ramp {
    if {[string match ramp_* $name]} {
        parameter $name $value
    }
}

# PATHS OF ICG AFTER A RISING MODE EDGE
# The mode change is followed until the ramp's 90 % time and as long again as the ramp's 10 to 90 %.
set rise_10 [dict get $ramp ramp_rise_10]
set rise_90 [dict get $ramp ramp_rise_90]
set span [expr {$rise_90 + ($rise_90 - $rise_10)}]

# Fine near the edge, where ICG takes its kick, and coarse along the ramp
set grid {}
for {set k 0} {$k < 200} {incr k} {
    lappend grid [expr {$k * 10e-9}]
}
for {set k 0} {$k < 160} {incr k} {
    lappend grid [expr {2e-6 + $k * 50e-9}]
}
for {set time 10e-6} {$time < $span} {set time [expr {$time + 250e-9}]} {
    lappend grid $time
}
lappend grid $span

set edge 10e-6
foreach held [list $xhold 0] name {hold zero} {
    set figures [simulate mode_edge.sp mode_edge_$name.sp {edge_before} [list @XHELD@ $held @EDGE@ $edge \
        @BEFORE@ [expr {$edge - 2e-6}] @STOP@ [format %.6g [expr {$edge + $span + 1e-6}]] @DATA@ mode_edge_$name.txt]]
    set before($name) [dict get $figures edge_before]
    set held_current($name) [resample [trace mode_edge_$name.txt] [lmap time $grid {expr {$edge + $time}}]]
}
parameter path_count [llength $grid]
set k 0
foreach time $grid hold $held_current(hold) zero $held_current(zero) {
    set source [expr {$zero - $before(zero)}]
    parameter path_time_$k $time
    parameter path_source_$k $source
    parameter path_sink_$k [expr {$source - ($hold - $before(hold))}]
    incr k
}

# PARAMETER FILE
set channel [open model.params w]
dict for {name value} $parameters {
    puts $channel "$name $value"
}
close $channel
dict for {name value} $parameters {
    if {![string match pass_id_* $name] && ![string match path_*_* $name]} {
        puts "$name = $value"
    }
}

# MODEL
# Compiled here, so that the run never takes a stale build
if {[catch {exec iverilog -g2012 -o dunrail.vvp [file join $root model dunrail.sv] 2>@1} message]} {
    fail "iverilog: $message"
}

# Runs the model with the bench's plusargs and returns its "model_NAME = number" figures
proc model {log arguments} {
    if {[catch {exec vvp -n dunrail.vvp +params=model.params {*}$arguments > $log 2>@1}]} {
        fail "model run failed, see $log"
    }
    set channel [open $log]
    set output [read $channel]
    close $channel
    set figures [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(model_\w+) = (\S+)$} $line -> name value]} {
            if {![string is double -strict $value]} {
                fail "$log: $name is '$value'"
            }
            dict set figures $name $value
        }
    }
    foreach name {model_vout_start model_undershoot_mv model_mode_dv_mv} {
        if {![dict exists $figures $name]} {
            fail "$log: no $name"
        }
    }
    return $figures
}

# A step on transistors counts only if VOUT regulated before it, within 3 % of 1.2 V
proc regulated {figures} {
    set before [dict get $figures transistor_vout_before]
    if {abs($before - 1.2) > 0.036} {
        fail "VOUT was $before V before the step, outside 3 % of 1.2 V"
    }
    return $figures
}

proc error_pct {model transistor} {
    if {$transistor <= 0} {
        fail "transistor figure $transistor is not positive"
    }
    expr {100.0 * abs($model - $transistor) / $transistor}
}

# LOAD STEPS
# One step with 100 ns edges, from LOW to HIGH and back after 10 us. The model starts settled, and the
# transistors step at TSTEP, once the mode is ready. Both undershoots and their error are printed, with
# PREFIX before each name.
proc compare_step {prefix mode low high model_stop tstep} {
    global vdd
    set fast [expr {$mode eq "fast"}]
    set model_figures [model model_step_$mode.log [list +vin=$vdd +load_low=$low +load_high=$high +step_at=1e-6 \
        +edge=100e-9 +width=10e-6 +mode=$fast +mode_at=-1 +stop=$model_stop]]
    set transistor_figures [regulated [simulate step.sp step_$mode.sp {transistor_undershoot_mv transistor_vout_before} \
        [list @FAST@ $fast @LOW@ $low @HIGH@ $high @TSTEP@ $tstep @TBACK@ [format %.6g [expr {$tstep + 10e-6}]] \
             @TBEFORE@ [format %.6g [expr {$tstep - 5e-6}]] @STOP@ [format %.6g [expr {$tstep + 12e-6}]]]]]
    set model_undershoot [dict get $model_figures model_undershoot_mv]
    set transistor_undershoot [dict get $transistor_figures transistor_undershoot_mv]
    puts "model_${prefix}undershoot_mv = $model_undershoot"
    puts "transistor_${prefix}undershoot_mv = $transistor_undershoot"
    puts "${prefix}undershoot_error_pct = [error_pct $model_undershoot $transistor_undershoot]"
}

# Fast mode, 1 to 9 mA, stepped 100 us after the supply rises; low-power mode, 0.1 to 0.9 mA
compare_step "" fast 1e-3 9e-3 3e-6 100e-6
compare_step lp_ lp 0.1e-3 0.9e-3 6e-6 60e-6

# MODE CHANGE, LOW-POWER TO FAST AT 1 MA
# The worst excursion of VOUT from its level at the edge, as the modeswitch bench measures it
set model_figures [model model_mode.log [list +vin=$vdd +load_low=1e-3 +load_high=1e-3 +step_at=-1 +edge=100e-9 \
    +width=10e-6 +mode=0 +mode_at=2e-6 +stop=[format %.6g [expr {2e-6 + $span}]]]]
set transistor_figures [regulated [simulate mode_switch.sp mode_switch.sp {transistor_mode_dv_mv transistor_vout_before} \
    [list @STOP@ [format %.6g [expr {40e-6 + $span}]]]]]
set model_mode [dict get $model_figures model_mode_dv_mv]
set transistor_mode [dict get $transistor_figures transistor_mode_dv_mv]
puts "model_mode_dv_mv = $model_mode"
puts "transistor_mode_dv_mv = $transistor_mode"
puts "mode_switch_error_pct = [error_pct $model_mode $transistor_mode]"

# DROPOUT, FAST MODE AT 10 MA AND VIN 1.5 V
# Only where VIN 1.5 V is the corner's own supply, because the stage's parameters were taken at that supply
if {abs($vdd - 1.5) < 1e-6} {
    set dropout_model [model model_dropout.log [list +vin=$vdd +load_low=10e-3 +load_high=10e-3 +step_at=-1 \
        +edge=100e-9 +width=10e-6 +mode=1 +mode_at=-1 +stop=2e-9]]
    set dropout_transistor [simulate dropout.sp dropout.sp {transistor_vout_dropout} {}]
    set model_vout [dict get $dropout_model model_vout_start]
    set transistor_vout [dict get $dropout_transistor transistor_vout_dropout]
    puts "model_dropout_vout = $model_vout"
    puts "transistor_dropout_vout = $transistor_vout"
    puts "dropout_error_mv = [expr {1000.0 * abs($model_vout - $transistor_vout)}]"
}

# QUIESCENT CURRENT
# Supply current of the settled model with no load, in each mode
foreach fast {0 1} mode {lp fast} {
    set quiet [model model_iq_$mode.log [list +vin=$vdd +load_low=0 +load_high=0 +step_at=-1 +edge=100e-9 \
        +width=10e-6 +mode=$fast +mode_at=-1 +stop=2e-9]]
    puts "model_iq_${mode}_ua = [dict get $quiet model_iin_start_ua]"
}
