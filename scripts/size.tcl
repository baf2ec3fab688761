#!/usr/bin/env tclsh

namespace eval size {
    variable corners {tt ss ff}
    variable types {nfet_01v8 nfet_01v8_lvt pfet_01v8 pfet_01v8_lvt}
    variable modes {lp fast}
    variable mode_names {lp low-power fast fast}

    # first-stage devices with their type and current
    variable devices {
        m1  {nfet_01v8_lvt branch}
        m6  {pfet_01v8_lvt branch}
        m8  {nfet_01v8     branch}
        m9  {nfet_01v8     cascode}
        m10 {nfet_01v8     icg}
        m11 {pfet_01v8_lvt icg}
    }
    variable device_labels {
        m1 {M1, M2} m6 {M3 to M6} m8 {M7, M8} m9 M9 m10 M10 m11 M11
    }

    variable boltzmann_over_q 8.617333262e-5
}

# PARAMETERS

proc size::known_keys {} {
    variable corners
    variable types
    variable modes
    variable devices
    set keys {bias_reference tail_reference divider cc c1 cl ca beta vout node_a
        mp.width mp.length mp.sizing_vsg mp.sizing_vsd}
    foreach mode $modes {
        foreach item {tail icg reference_legs bleed bleed_reference load_min load_max} {
            lappend keys $mode.$item
        }
    }
    foreach corner $corners {
        lappend keys $corner.vin $corner.temperature
        foreach type $types {
            foreach item {vth n ispec theta cgg} {
                lappend keys $corner.$type.$item
            }
        }
    }
    foreach device [dict keys $devices] {
        lappend keys $device.ic $device.length
    }
    return $keys
}

proc size::read_params {path} {
    if {![file readable $path]} {
        error "cannot read parameter file '$path'"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set known [known_keys]
    set params [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {![regexp {^([A-Za-z0-9_.]+)\s*=\s*(\S+)$} $line -> key value]} {
            error "[file tail $path]:$number: expected 'key = value', got '$line'"
        }
        if {$key ni $known} {
            error "[file tail $path]:$number: unknown key '$key'"
        }
        if {[dict exists $params $key]} {
            error "[file tail $path]:$number: key '$key' given twice"
        }
        if {![string is double -strict $value] || [string match -nocase *n* $value]} {
            error "[file tail $path]:$number: key '$key' has value '$value', which is not a number"
        }
        dict set params $key [expr {double($value)}]
    }
    foreach key $known {
        if {![dict exists $params $key]} {
            error "[file tail $path]: missing key '$key'"
        }
    }
    return $params
}

# DEVICE MODEL
# EKV-style all-region model, with source and bulk tied and PMOS voltages taken
# as magnitudes. The current is divided by (1 + theta * overdrive).

proc size::thermal_voltage {celsius} {
    variable boltzmann_over_q
    return [expr {$boltzmann_over_q * ($celsius + 273.15)}]
}

proc size::charge {v} {
    set x [expr {$v / 2.0}]
    if {$x > 30.0} {
        return $x
    } elseif {$x < -30.0} {
        return [expr {exp($x)}]
    }
    return [expr {log(1.0 + exp($x))}]
}

proc size::ekv {v} {
    set q [charge $v]
    return [expr {$q * $q}]
}

proc size::ekv_slope {v} {
    set q [charge $v]
    if {$q < 1e-6} {
        return [expr {$q * $q}]
    }
    return [expr {$q * (1.0 - exp(-$q))}]
}

proc size::model {params corner type celsius} {
    return [dict create \
        vth [dict get $params $corner.$type.vth] \
        n [dict get $params $corner.$type.n] \
        ispec [dict get $params $corner.$type.ispec] \
        theta [dict get $params $corner.$type.theta] \
        cgg [dict get $params $corner.$type.cgg] \
        ut [thermal_voltage $celsius]]
}

proc size::corner_model {params corner type} {
    return [model $params $corner $type [dict get $params $corner.temperature]]
}

proc size::drain_current {model squares vg vd} {
    dict with model {}
    set forward [expr {($vg - $vth) / ($n * $ut)}]
    set reverse [expr {($vg - $vth - $n * $vd) / ($n * $ut)}]
    set overdrive [expr {max($vg - $vth, 0.0)}]
    return [expr {$ispec * $squares * ([ekv $forward] - [ekv $reverse]) / (1.0 + $theta * $overdrive)}]
}

# Bisection on the gate voltage. A negative theta bends the model over at
# large overdrive, so the search stops where 1 + theta * overdrive reaches 0.5.
proc size::gate_voltage {model squares vd current} {
    dict with model {}
    set low [expr {$vth - 1.5}]
    set span 3.0
    if {$theta < 0} {
        set span [expr {min($span, 0.5 / -$theta)}]
    }
    set high [expr {$vth + $span}]
    if {[drain_current $model $squares $high $vd] < $current} {
        error "cannot carry [format %.3g $current] A with $squares squares"
    }
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[drain_current $model $squares $middle $vd] < $current} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

proc size::gm_over_id_cap {model} {
    dict with model {}
    return [expr {0.9 / ($n * $ut)}]
}

proc size::gm_over_id_raw {model vg vd} {
    dict with model {}
    set forward [expr {($vg - $vth) / ($n * $ut)}]
    set reverse [expr {($vg - $vth - $n * $vd) / ($n * $ut)}]
    set charge_slope [expr {([ekv_slope $forward] - [ekv_slope $reverse]) / (([ekv $forward] - [ekv $reverse]) * $n * $ut)}]
    set mobility 0.0
    if {$vg > $vth} {
        set mobility [expr {$theta / (1.0 + $theta * ($vg - $vth))}]
    }
    return [expr {$charge_slope - $mobility}]
}

# Operating point at a given current: gate voltage, capped gm/Id, gm,
# forward inversion coefficient and the EKV saturation voltage.
proc size::operating_point {model squares vd current} {
    dict with model {}
    set vg [gate_voltage $model $squares $vd $current]
    set raw [gm_over_id_raw $model $vg $vd]
    set gmid [expr {min($raw, [gm_over_id_cap $model])}]
    set ic [ekv [expr {($vg - $vth) / ($n * $ut)}]]
    set vdsat [expr {$ut * (2.0 * sqrt($ic + 0.25) + 3.0)}]
    return [dict create vg $vg gmid $gmid gm [expr {$gmid * $current}] ic $ic vdsat $vdsat]
}

# LOOP FIGURES
# Poles, zero, the fT condition and equation 8 as in Kumar and Chen, "Design Procedure
# and Performance Potential for Operational Amplifier using Indirect Compensation",
# Section III. The sizing order follows its Section IV and Table I.

proc size::unity_gain_hz {gm1 cc} {
    return [expr {$gm1 / (2 * acos(-1) * $cc)}]
}

proc size::zero_hz {gm9 cc ca} {
    return [expr {$gm9 / (2 * acos(-1) * ($cc + $ca))}]
}

proc size::split_pole_hz {gm2 cc c1 cl} {
    return [expr {$gm2 * $cc / (2 * acos(-1) * $c1 * $cl)}]
}

proc size::omega0 {gm2 gm9 c1 cl} {
    return [expr {sqrt($gm2 * $gm9 / ($c1 * $cl))}]
}

proc size::zeta {gm2 gm9 c1 cc cl} {
    return [expr {sqrt($gm9 * $c1 * $cl / $gm2) / (2.0 * $cc)}]
}

# phase margin of a loop whose closed-loop damping is zeta
proc size::margin_from_zeta {zeta} {
    set z2 [expr {$zeta * $zeta}]
    set radians [expr {atan2(2.0 * $zeta, sqrt(sqrt(1.0 + 4.0 * $z2 * $z2) - 2.0 * $z2))}]
    return [expr {$radians * 180.0 / acos(-1)}]
}

proc size::outer_gain_db {beta omega_u zeta omega0} {
    return [expr {20.0 * log10($beta * $omega_u / (4.0 * $zeta * $zeta * $omega0))}]
}

proc size::ft_factor {ft9 ft_pass cc cl} {
    return [expr {$ft9 / ($ft_pass * $cc / ($cl + $cc))}]
}

# gm9 over the right side of equation 8 (real non-dominant poles)
proc size::equation8_factor {gm9 gm2 cc c1 cl ca} {
    set needed [expr {4.0 * $gm2 * $cc * ($cl * $cc / ($cl + $cc) + $ca) / ($c1 * ($cl + $cc))}]
    return [expr {$gm9 / $needed}]
}

# BUDGET

proc size::device_current {params mode device} {
    variable devices
    set branch [expr {[dict get $params $mode.tail] / 2.0}]
    set icg [dict get $params $mode.icg]
    switch [lindex [dict get $devices $device] 1] {
        branch {return $branch}
        cascode {return [expr {$branch + $icg}]}
        icg {return $icg}
    }
}

proc size::pass_current {params mode load} {
    return [expr {[dict get $params $mode.load_$load] + [dict get $params divider] + [dict get $params $mode.bleed]}]
}

proc size::quiescent {params mode} {
    set branch [expr {[dict get $params $mode.tail] / 2.0}]
    set total 0.0
    foreach item [list \
            [dict get $params $mode.tail] \
            $branch \
            [expr {$branch + [dict get $params $mode.icg]}] \
            [dict get $params $mode.reference_legs] \
            [dict get $params bias_reference] \
            [dict get $params tail_reference] \
            [dict get $params divider] \
            [dict get $params $mode.bleed] \
            [dict get $params $mode.bleed_reference]] {
        set total [expr {$total + $item}]
    }
    return $total
}

# Every device is sized at tt for its inversion coefficient, so both modes
# run at the same current density.
proc size::squares {params mode device} {
    variable devices
    set type [lindex [dict get $devices $device] 0]
    set current [device_current $params $mode $device]
    return [expr {$current / ([dict get $params $device.ic] * [dict get $params tt.$type.ispec])}]
}

proc size::pass_squares {params} {
    return [expr {[dict get $params mp.width] / [dict get $params mp.length]}]
}

proc size::pass_point {params corner current} {
    set model [corner_model $params $corner pfet_01v8]
    set vsd [expr {[dict get $params $corner.vin] - [dict get $params vout]}]
    return [operating_point $model [pass_squares $params] $vsd $current]
}

# REPORT

proc size::line {label value unit {format %10.3f}} {
    puts [format "  %-44s [format $format $value] %s" $label $unit]
}

proc size::report {params} {
    variable modes
    variable mode_names
    variable devices
    variable device_labels
    set pi [expr {acos(-1)}]
    set cc [dict get $params cc]
    set c1 [dict get $params c1]
    set cl [dict get $params cl]
    set ca [dict get $params ca]
    set beta [dict get $params beta]

    foreach mode $modes {
        puts "[string toupper [dict get $mode_names $mode]] MODE"

        # currents
        set branch [expr {[dict get $params $mode.tail] / 2.0}]
        line "tail" [expr {[dict get $params $mode.tail] * 1e6}] uA
        line "M1, M2, M3 to M8 (each)" [expr {$branch * 1e6}] uA
        line "I_cg (M10, M11)" [expr {[dict get $params $mode.icg] * 1e6}] uA
        line "M9" [expr {[device_current $params $mode m9] * 1e6}] uA
        line "reference and replica legs" [expr {[dict get $params $mode.reference_legs] * 1e6}] uA
        line "bias reference and tail reference leg" [expr {([dict get $params bias_reference] + [dict get $params tail_reference]) * 1e6}] uA
        line "divider" [expr {[dict get $params divider] * 1e6}] uA
        line "bleed and its reference" [expr {([dict get $params $mode.bleed] + [dict get $params $mode.bleed_reference]) * 1e6}] uA
        line "quiescent total" [expr {[quiescent $params $mode] * 1e6}] uA

        # sizes at tt
        foreach device [dict keys $devices] {
            set length [dict get $params $device.length]
            set width [expr {[squares $params $mode $device] * $length}]
            line "[dict get $device_labels $device] W (L = [format %.2f [expr {$length * 1e6}]] um)" [expr {$width * 1e6}] um
        }

        # small signal at tt
        set points [dict create]
        foreach device {m1 m9} {
            set type [lindex [dict get $devices $device] 0]
            dict set points $device [operating_point [corner_model $params tt $type] \
                [squares $params $mode $device] 0.5 [device_current $params $mode $device]]
        }
        set gm1 [dict get $points m1 gm]
        set gm9 [dict get $points m9 gm]
        set least [pass_point $params tt [pass_current $params $mode min]]
        set full [pass_point $params tt [pass_current $params $mode max]]
        set gm2_least [dict get $least gm]
        set gm2_full [dict get $full gm]
        set omega_u [expr {$gm1 / $cc}]
        set w0 [omega0 $gm2_full $gm9 $c1 $cl]
        set damping [zeta $gm2_full $gm9 $c1 $cc $cl]

        set m9_model [corner_model $params tt nfet_01v8]
        set m9_gate [expr {[dict get $m9_model cgg] * [squares $params $mode m9] * [dict get $params m9.length] ** 2}]
        set mp_model [corner_model $params tt pfet_01v8]
        set mp_gate [expr {[dict get $mp_model cgg] * [dict get $params mp.width] * [dict get $params mp.length]}]
        set ft9 [expr {$gm9 / (2 * $pi * $m9_gate)}]
        set ft_pass [expr {$gm2_full / (2 * $pi * $mp_gate)}]

        puts "  small signal at tt (27 C, VIN 1.8 V)"
        line "gm1 (gm/Id [format %.1f [dict get $points m1 gmid]] /V)" [expr {$gm1 * 1e6}] uS
        line "gm9 (gm/Id [format %.1f [dict get $points m9 gmid]] /V)" [expr {$gm9 * 1e6}] uS
        line "gm2 at the least load ([format %.3g [expr {[pass_current $params $mode min] * 1e3}]] mA)" [expr {$gm2_least * 1e3}] mS
        line "gm2 at full load ([format %.3g [expr {[pass_current $params $mode max] * 1e3}]] mA)" [expr {$gm2_full * 1e3}] mS
        line "Cc" [expr {$cc * 1e12}] pF
        line "C1" [expr {$c1 * 1e12}] pF
        line "unity gain gm1/(2 pi Cc)" [expr {[unity_gain_hz $gm1 $cc] / 1e6}] MHz
        line "LHP zero gm9/(2 pi (Cc + CA))" [expr {[zero_hz $gm9 $cc $ca] / 1e6}] MHz
        line "non-dominant pole at the least load" [expr {[split_pole_hz $gm2_least $cc $c1 $cl] / 1e6}] MHz
        line "omega0/(2 pi) at full load" [expr {$w0 / (2 * $pi * 1e6)}] MHz
        line "zeta at full load" $damping ""
        line "local-loop phase margin from zeta" [margin_from_zeta $damping] deg
        line "outer-loop gain at omega0" [outer_gain_db $beta $omega_u $damping $w0] dB
        line "fT9 / (fT_MP Cc/(CL + Cc))" [ft_factor $ft9 $ft_pass $cc $cl] ""
        line "gm9 / equation 8 bound" [equation8_factor $gm9 $gm2_full $cc $c1 $cl $ca] ""

        # headroom at both ends of X
        set node_a [dict get $params node_a]
        foreach {end corner load} {low ss max high ff min} {
            set vin [dict get $params $corner.vin]
            set celsius [dict get $params $corner.temperature]
            set current [pass_current $params $mode $load]
            if {[catch {pass_point $params $corner $current} pass]} {
                puts "  X $end, $corner, [format %g $celsius] C: MP $pass, headroom not checked, LOW"
                continue
            }
            set x [expr {$vin - [dict get $pass vg]}]
            puts [format "  X %s at %s, %g C, VIN %.2f V, MP at %.3g mA: X = %.3f V, A = %.3f V" \
                $end $corner $celsius $vin [expr {$current * 1e3}] $x $node_a]
            foreach device {m6 m11 m9 m8 m10} {
                set type [lindex [dict get $devices $device] 0]
                switch $device {
                    m6 - m11 {set vds [expr {$vin - $x}]}
                    m9 {set vds [expr {$x - $node_a}]}
                    default {set vds $node_a}
                }
                set point [operating_point [corner_model $params $corner $type] \
                    [squares $params $mode $device] [expr {max($vds, 0.05)}] [device_current $params $mode $device]]
                set needed [expr {[dict get $point vdsat] + 0.05}]
                set verdict [expr {$vds >= $needed ? "OK" : "LOW"}]
                puts [format "    %-4s Vds %6.3f V against Vdsat + 50 mV %6.3f V  %s" \
                    [string toupper $device] $vds $needed $verdict]
            }
        }
        puts ""
    }

    # pass device sizing point
    set model [corner_model $params ss pfet_01v8]
    set vsg [dict get $params mp.sizing_vsg]
    set vsd [dict get $params mp.sizing_vsd]
    set current [drain_current $model [pass_squares $params] $vsg $vsd]
    set needed [pass_current $params fast max]
    set verdict [expr {$current >= $needed ? "OK" : "LOW"}]
    puts "PASS DEVICE"
    puts [format "  MP W %.0f um L %.2f um at ss, %g C, Vsg %.2f V, Vsd %.2f V: %.2f mA against %.2f mA  %s" \
        [expr {[dict get $params mp.width] * 1e6}] [expr {[dict get $params mp.length] * 1e6}] \
        [dict get $params ss.temperature] $vsg $vsd [expr {$current * 1e3}] [expr {$needed * 1e3}] $verdict]
}

# COMMAND LINE

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {$argc != 1} {
        puts stderr "usage: tclsh scripts/size.tcl scripts/size.params"
        exit 2
    }
    if {[catch {size::read_params [lindex $argv 0]} params]} {
        puts stderr "size.tcl: $params"
        exit 1
    }
    if {[catch {size::report $params} message]} {
        puts stderr "size.tcl: $message"
        exit 1
    }
}
