# Run in Magic from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dunrail_core.tcl

# DEVICES
# Name, kind, W, L and nf of one unit, units, and nets (D G S, the ends of a chain, or c0 c1). A fourth
# MOS net is a body other than the row's rail. The sizes are those of the schematics of dunrail_bias and
# dunrail_ota.
set devices {}

# Enable and mode inverters
append devices {
    MPENB  pfet_01v8_lvt  2     1     1  1   {ENB EN VIN}
    MNENB  nfet_01v8      1     0.15  1  1   {ENB EN VSS}
    MPENI  pfet_01v8_lvt  2     1     1  1   {eni ENB VIN}
    MNENI  nfet_01v8      1     0.15  1  1   {eni ENB VSS}
    MPMB   pfet_01v8_lvt  2     1     1  1   {modeb MODE VIN}
    MNMB   nfet_01v8      1     0.15  1  1   {modeb MODE VSS}
    MPMI   pfet_01v8_lvt  2     1     1  1   {modei modeb VIN}
    MNMI   nfet_01v8      1     0.15  1  1   {modei modeb VSS}
}

# Beta multiplier, ng capacitors, start-up and disable
append devices {
    MR1    nfet_01v8      4     2     1  2   {ng ng VSS}
    MR2    nfet_01v8      4     2     1  8   {vp ng nr}
    MR3    pfet_01v8_lvt  2     4     1  2   {vp vp VIN}
    MR4    pfet_01v8_lvt  2     4     1  2   {ng vp VIN}
    RN     res_high_po    0.5   22    1  4   {nr VSS}
    CNG    nfet_01v8      20    20    1  2   {VSS ng VSS}
    MS1    pfet_01v8_lvt  0.42  1     1  1   {kick1 ENB VIN}
    MS2    pfet_01v8_lvt  0.42  20    1  1   {kick2 ng kick1}
    MS3    pfet_01v8_lvt  0.42  20    1  1   {kick3 ng kick2}
    MS4    pfet_01v8_lvt  0.42  20    1  1   {kick ng kick3}
    MS5    nfet_01v8      4     2     1  2   {kick ng VSS}
    MS6    nfet_01v8      1     0.5   1  1   {vp kick ng}
    MS7    nfet_01v8      0.42  0.15  1  1   {kick ENB VSS}
    MD1    pfet_01v8_lvt  1     1     1  1   {vp eni VIN}
    MD2    nfet_01v8      1     0.15  1  1   {ng ENB VSS}
    MD3    pfet_01v8_lvt  1     1     1  1   {vb eni VIN}
}

# Bias gate lines, vb and vf capacitors and output mirrors
append devices {
    MG1    nfet_01v8      4     2     1  4   {vb ng VSS}
    MG2    pfet_01v8_lvt  1     2     1  4   {vb vb VIN}
    MG3    pfet_01v8_lvt  2     1     1  1   {vf FASTB vb vf}
    MG4    pfet_01v8_lvt  0.42  20    1  1   {vf FAST mg5}
    MG5    pfet_01v8_lvt  0.42  16    1  1   {mg5 vp VIN}
    CVF    pfet_01v8_lvt  20    20    1  1   {VIN vf VIN}
    CVB    pfet_01v8_lvt  20    20    1  3   {VIN vb VIN}
    MO1    pfet_01v8_lvt  1     2     1  4   {itail vb VIN}
    MO2    pfet_01v8_lvt  1     2     1  13  {itail vf VIN}
    MO3    pfet_01v8_lvt  1     2     1  15  {icg vb VIN}
    MO4    pfet_01v8_lvt  1     2     1  52  {icg vf VIN}
    MO5    pfet_01v8_lvt  1     2     1  19  {IBLEED vf VIN}
    MO6    pfet_01v8_lvt  2     4     1  5   {vcn vp VIN}
}

# Slow FAST and FASTB
append devices {
    MF1    pfet_01v8_lvt  0.42  16    1  1   {f1 vp VIN}
    MF2    pfet_01v8_lvt  1     1     1  1   {FAST modeb f1}
    MF3    nfet_01v8      1     0.15  1  1   {FAST modeb f2}
    MF4    nfet_01v8      0.42  8     1  1   {f2 ng VSS}
    MF5    nfet_01v8      8     20    1  1   {VSS FAST VSS}
    MF6    pfet_01v8_lvt  8     20    1  1   {VIN FAST VIN}
    MF11   pfet_01v8_lvt  0.42  16    1  1   {f11 vp VIN}
    MF12   pfet_01v8_lvt  1     1     1  1   {FASTB modei f11}
    MF13   nfet_01v8      1     0.15  1  1   {FASTB modei f12}
    MF14   nfet_01v8      0.42  4     1  1   {f12 ng VSS}
    MF15   nfet_01v8      16    20    1  1   {VSS FASTB VSS}
    MF16   pfet_01v8_lvt  16    20    1  1   {VIN FASTB VIN}
}

# Mode preset
append devices {
    MK1    pfet_01v8_lvt  1     1     1  1   {kickb kick VIN}
    MK2    nfet_01v8      1     0.15  1  1   {kickb kick VSS}
    MF7    nfet_01v8      1     0.5   1  1   {fd1 ENB VSS}
    MF8    nfet_01v8      1     0.5   1  1   {fd1 kick VSS}
    MF9    nfet_01v8      1     0.5   1  1   {FAST modeb fd1}
    MF10   pfet_01v8_lvt  1     1     1  1   {fu1 eni VIN}
    MF18   pfet_01v8_lvt  1     1     1  1   {fu1 kickb VIN}
    MF19   pfet_01v8_lvt  1     1     1  1   {FAST modeb fu1}
    MF17   pfet_01v8_lvt  1     1     1  1   {fu11 eni VIN}
    MF20   pfet_01v8_lvt  1     1     1  1   {fu11 kickb VIN}
    MF21   pfet_01v8_lvt  1     1     1  1   {FASTB modei fu11}
    MFH    pfet_01v8_lvt  1     1     1  1   {FASTB modei VIN}
    MF22   nfet_01v8      1     0.5   1  1   {fd11 ENB VSS}
    MF23   nfet_01v8      1     0.5   1  1   {fd11 kick VSS}
    MF24   nfet_01v8      1     0.5   1  1   {FASTB modei fd11}
    MGU1   pfet_01v8_lvt  1     1     1  1   {vfu kickb VIN}
    MGU2   pfet_01v8_lvt  1     1     1  1   {vf FAST vfu}
}

# First stage: tail, input pair, loads and mirrors
# The schematic gives M1 and M2 as W 40 nf 4, drawn here as two halves each for the ABBA pair.
append devices {
    MT     nfet_01v8      4     4     1  6   {itail itail VSS}
    M0     nfet_01v8      4     4     1  6   {tail itail VSS}
    M1     nfet_01v8_lvt  20    1     2  2   {d1 REF tail}
    M2     nfet_01v8_lvt  20    1     2  2   {d2 FB tail}
    M3     pfet_01v8_lvt  2     2     1  6   {d1 d1 VIN}
    M4     pfet_01v8_lvt  2     2     1  6   {d2 d2 VIN}
    M5     pfet_01v8_lvt  2     2     1  6   {n7 d1 VIN}
    M6     pfet_01v8_lvt  2     2     1  6   {X d2 VIN}
    M7     nfet_01v8      1     2     1  6   {a7 n7 VSS}
    M8     nfet_01v8      1     2     1  6   {a n7 VSS}
}

# Common-gate branch, its copies and the VCN replica
append devices {
    M9     nfet_01v8      2     0.5   1  42  {X vcn a}
    M9C    nfet_01v8      2     0.5   1  2   {n7 vcn a7}
    M9C2   nfet_01v8      2     0.5   1  10  {icg vcn a10}
    M9C3   nfet_01v8      2     0.5   1  10  {p11 vcn a12}
    M9R    nfet_01v8      2     0.5   1  5   {vcn vcn ar}
    CVCN   nfet_01v8      20    20    1  3   {VSS vcn VSS}
    M10    nfet_01v8      30    8     2  16  {a icg10 s10}
    M10D   nfet_01v8      30    8     2  4   {a10 icg s10}
    M12    nfet_01v8      30    8     2  4   {a12 icg s10}
    M11    pfet_01v8_lvt  30    12    2  24  {X p11 s11}
    M11D   pfet_01v8_lvt  30    12    2  6   {p11 p11 s11}
    RA     res_high_po    0.5   22    1  10  {ar VSS}
    RD10   res_high_po    0.5   22    1  1   {icg10 icg}
}

# Start-up sense on p11 and its kick switches
# MKC is one W 40 finger in the schematic, drawn as four, so that its diffusion stays near a tap.
append devices {
    MSP    pfet_01v8_lvt  3     12    1  1   {sense11 p11 s11}
    MSN    nfet_01v8      1.8   8     1  1   {sense11 icg s10}
    MSE    nfet_01v8      0.42  0.15  1  1   {sense11 kick VSS}
    MKIP   pfet_01v8_lvt  1     1     1  1   {kick11 sense11 VIN}
    MKIN   nfet_01v8      0.42  1     1  1   {kick11 sense11 VSS}
    MKBP   pfet_01v8_lvt  1     1     1  1   {kick11b kick11 VIN}
    MKBN   nfet_01v8      0.42  1     1  1   {kick11b kick11 VSS}
    MKS    nfet_01v8      1     0.5   1  1   {p11 kick11 kk}
    MKC    nfet_01v8      10    0.5   1  4   {kk icg VSS}
    MXH    pfet_01v8      10    0.5   1  2   {X kick11b VIN}
}

# Compensation
append devices {
    CC     cap_mim_m3_1   37    37    1  1   {a VOUT}
}

set ports {VIN VSS REF FB X VOUT EN MODE IBLEED ENB FAST FASTB}

# Source straps of the matched arrays, each with its rail. A strap is drawn as a net of its own and
# meets its rail at one point, so no other current flows in it.
set straps {s10 VSS s11 VIN}

# ROWS
# From the bottom, each row n or p with its items. A bare name is one device with all its units as
# fingers. {array ...} interleaves units about a common centroid between two dummies, and {chain ...}
# puts resistor units in series between two dummies. {part K N ...} is the Kth of N rows of an array,
# where row N + 1 - K mirrors row K, so the array keeps its centroid in both directions.
set rows {}
proc row {well args} {
    lappend ::rows [list $well {*}$args]
}

# Capacitor row: Cc, the bias resistors as equal units, short bias NMOS. Every diffusion must stay within
# 15 um of a tap, so only short devices share the row with Cc. The mode logic and the start-up sit next
# to the spines to keep the tracks of FAST, FASTB and kick short, and the sense's inverter comes first.
# MG3 takes an n-well of its own on vf. The kick switch of p11 sits beside RD10.
row n {cap CC} MSE MKIN MF3 MF7 MF8 MF9 MF13 MF22 MF23 MF24 MG3 MK2 MF4 MF14 MF5 MS5 MS6 MS7 MD2 MNENB MNENI MNMB \
      MNMI MKBN MKS MKC {chain RD10 RN RA} MR1 MR2 MG1

# Bias PMOS row, next to the bias NMOS so that the logic's nets stay short. The devices with a drain on
# vp, vb or vf come first, so that those tracks stay short under the output capacitor.
row p MR3 MR4 MG2 MD3 MD1 MG5 MG4 MGU2 MGU1 MF2 MF12 MF10 MF18 MF19 MF17 MF20 MF21 MFH MK1 MKIP MKBP MXH MF6 \
      MF16 MPENB MPENI MPMB MPMI MS1 MF1 MF11 MS2 MS3 MS4

# Sink rows: M10 with M10D and M12 in two mirrored rows on one source strap, MSN at the near end on the
# strap, the VCN, ng and FASTB capacitors. The sense's output sense11 stays short.
row n MSN {part 1 2 M10 M10D M12} CVCN
row n {part 2 2 M10 M10D M12} CNG MF15

# First-stage row, under its loads: M9 and its copies, the ABBA pair, M7 and M8 interdigitated, the
# tail. The mirror nodes d1, d2 and n7 stay short, because each 100 fF on them cost about 3 degrees
# of phase margin.
row n M9 M9C2 M9C3 M9C M9R {array M1 M2} {array M7 M8} MT M0

# Load row: M3 to M6 interdigitated, the largest bias mirror
row p {array M3 M4 M5 M6} MO4

# Source rows: M11 with M11D in three mirrored rows on one source strap. MSP senses M11's current and
# sits at the near end of the middle row, on the strap. Every row holds the same share of M11 and M11D,
# so the shifted row keeps the common centroid.
row p {part 1 3 M11 M11D}
row p MSP {part 2 3 M11 M11D}
row p {part 3 3 M11 M11D}

# Bias output mirrors with the vb and vf capacitors
row p MO1 MO3 MO2 MO5 MO6 CVB CVF

# SPACINGS (um)
set unit_gap 0.5
set ring_clear 0.6      ;# devices to their guard ring
set ring_width 0.6
set channel_clear 0.6   ;# guard ring to the first track
set track_gap 0.4       ;# between tracks and between spines
set wire_width 0.4
set rail_width 2.0      ;# every VSS and VIN track, the source straps of the arrays among them

# Nets that keep 1.2 um to their neighbours. FAST, FASTB and kick are charged by a few nA at power-up,
# and wiring alongside other nets more than doubled the start-up time at ss and -40 C. The mirror
# nodes d1, d2 and n7 hold the second pole of the first stage.
set spaced_nets {FAST FASTB kick d1 d2 n7 sense11}

# DRAWING
# Half the gap on each side of a track or spine
proc margin {net} {
    global track_gap spaced_nets
    return [expr {$net in $spaced_nets ? 0.6 : $track_gap / 2}]
}

proc width_of {net} {
    global rail_width wire_width straps
    return [expr {$net in {VSS VIN} || [dict exists $straps $net] ? $rail_width : $wire_width}]
}

# Common-centroid order: each half spreads every device evenly, the second half mirrors the first,
# and odd units go to the middle.
proc centroid_order {names} {
    global devices
    set keys {}
    set middle {}
    foreach name $names {
        set count [lindex $devices [expr {[lsearch -exact $devices $name] + 5}]]
        set half [expr {$count / 2}]
        for {set k 0} {$k < $half} {incr k} {lappend keys [list [expr {($k + 0.5) / $half}] $name]}
        if {$count % 2} {lappend middle $name}
    }
    set first [lmap key [lsort -real -index 0 [lsort -index 1 $keys]] {lindex $key 1}]
    return [concat $first $middle [lreverse $first]]
}

# UNITS
# A row's items become units: an instance, its kind and generator parameters, and its nets.
proc device {name} {
    global devices
    set index [lsearch -exact $devices $name]
    return [lrange $devices $index [expr {$index + 6}]]
}

proc mos {name kind width length fingers nets} {
    list $name $kind [list w [expr {double($width) / $fingers}] l $length nf $fingers guard 0 topc 0 botc 1] $nets
}

proc units_of {item} {
    global count
    switch [lindex $item 0] {
        array - part {
            if {[lindex $item 0] eq "array"} {set item [list part 1 1 {*}[lrange $item 1 end]]}
            lassign $item - part parts dummy_name
            set order [centroid_order [lrange $item 3 end]]
            set size [expr {[llength $order] / $parts}]
            if {$size * $parts != [llength $order]} {error "$item: the units do not divide into $parts rows"}
            set order [lrange $order [expr {($part - 1) * $size}] [expr {$part * $size - 1}]]
            set units {}
            foreach name [concat $dummy_name $order $dummy_name] dummy [concat 1 [lmap n $order {expr 0}] 1] {
                lassign [device $name] - kind width length fingers - nets
                if {$dummy} {set nets [lrepeat 3 [expr {[string match n* $kind] ? "VSS" : "VIN"}]]}
                lappend units [mos ${name}_[incr count] $kind $width $length $fingers $nets]
            }
            return $units
        }
        chain {
            set names [lrange $item 1 end]
            lassign [device [lindex $names 0]] - kind width length
            set params [list w $width l $length guard 0 wmax $width]
            set units [list [list RDUM_[incr count] res_high_po_0p35 $params {VSS VSS}]]
            foreach name $names {
                lassign [device $name] - - - - - total nets
                lassign $nets node last
                for {set k 1} {$k <= $total} {incr k} {
                    set next [expr {$k == $total ? $last : "${node}_$k"}]
                    set ends [expr {$k % 2 ? [list $node $next] : [list $next $node]}]
                    lappend units [list ${name}_$k res_high_po_0p35 $params $ends]
                    set node $next
                }
            }
            lappend units [list RDUM_[incr count] res_high_po_0p35 $params {VSS VSS}]
            return $units
        }
        cap {
            lassign [device [lindex $item 1]] name kind width length - - nets
            return [list [list $name $kind [list w $width l $length wmax $width lmax $length] $nets]]
        }
        default {
            lassign [device $item] name kind width length fingers units nets
            return [list [mos $name $kind [expr {$width * $units}] $length [expr {$fingers * $units}] $nets]]
        }
    }
}

# Nets that leave a unit downwards (gate, lower end) and upwards (source and drain, upper end, plates).
proc sides {unit} {
    lassign $unit - kind - nets
    switch -glob $kind {
        cap* {return [list {} $nets]}
        res* {return [list [list [lindex $nets 1]] [list [lindex $nets 0]]]}
        default {return [list [list [lindex $nets 1]] [list [lindex $nets 0] {*}[lrange $nets 2 end]]]}
    }
}

# Terminals of a placed unit as {net side x y}. The sources and drains of a MOS alternate from a
# source on the left; its gate contacts are joined by a metal1 bar. A resistor leaves from both ends.
# The MIM's top plate leaves near its left edge and its bottom plate through the generator's via3 strip,
# both on metal4.
proc terminals {unit contacts} {
    lassign $unit - kind - nets
    if {[string match cap* $kind]} {
        set plate [lsearch -inline -index 0 $contacts mimcapcontact]
        set strip [lsearch -inline -index 0 $contacts via3]
        return [list [list [lindex $nets 0] up [expr {[lindex $plate 1] + 1.0}] [lindex $plate 4] metal4] \
                     [list [lindex $nets 1] up [expr {([lindex $strip 1] + [lindex $strip 3]) / 2}] [lindex $strip 4] metal4]]
    }
    if {[string match res* $kind]} {
        lassign [lindex [lsort -real -index 2 $contacts] 0] - x1 y1 x2
        lassign [lindex [lsort -real -index 2 $contacts] end] - - - - y2
        return [list [list [lindex $nets 0] up [expr {($x1 + $x2) / 2}] $y2] \
                     [list [lindex $nets 1] down [expr {($x1 + $x2) / 2}] $y1]]
    }
    set floor [lindex [lsort -real -index 4 $contacts] end 2]
    set gate_bottom 1e9; set gate_left 1e9; set gate_right -1e9; set gate_top -1e9
    set result {}
    set index 0
    lassign $nets drain gate source
    foreach contact $contacts {
        lassign $contact - x1 y1 x2 y2
        if {$y2 <= $floor} {
            set gate_left [expr {min($gate_left, $x1)}]; set gate_right [expr {max($gate_right, $x2)}]
            set gate_bottom [expr {min($gate_bottom, $y1)}]; set gate_top [expr {max($gate_top, $y2)}]
        } else {
            lappend result [list [expr {[incr index] % 2 ? $source : $drain}] up [expr {($x1 + $x2) / 2}] $y2]
        }
    }
    rect metal1 [expr {$gate_left - 0.06}] [expr {$gate_bottom - 0.03}] [expr {$gate_right + 0.06}] [expr {$gate_top + 0.03}]
    lappend result [list $gate down [expr {($gate_left + $gate_right) / 2}] $gate_bottom]
    return $result
}

# BUILD
set root [pwd]
source layout/draw.tcl
set build [file normalize build/layout/dunrail_core]
file mkdir $build
drc off
units microns
load dunrail_core
units microns
set count 0

# Units and channel nets of every row. A net gets a metal3 spine on the left when it is a rail or a
# port, or when it reaches more than one channel.
set row_units {}
set uses [dict create]
foreach row $rows {
    set units {}
    foreach item [lrange $row 1 end] {lappend units {*}[units_of $item]}
    lappend row_units $units
    foreach side {0 1} {
        foreach net [lsort -unique [concat {*}[lmap unit $units {lindex [sides $unit] $side}]]] {dict incr uses $net}
    }
}
# Spines and tracks keep one order, outwards from the rings. A, FAST and FASTB run beside a rail, and
# A and X apart.
set order {}
foreach net [concat a VSS FAST VIN FASTB kick X [lsort [dict keys $uses]]] {
    if {$net ni $order} {lappend order $net}
}
set spine_x [dict create]
set edge -0.8
foreach net $order {
    if {!($net in $ports || [dict exists $straps $net] || [dict get $uses $net] > 1)} continue
    set edge [expr {$edge - [margin $net]}]
    dict set spine_x $net [expr {$edge - [width_of $net] / 2}]
    set edge [expr {$edge - [width_of $net] - [margin $net]}]
}
set spine_ends [dict create]
set tied {}

# One metal2 track for each net of a channel, from its spine or its first terminal to its last.
# Returns the y of each net's track and the channel's far edge.
proc channel {terms y direction} {
    global spine_x spine_ends order
    set tracks [dict create]
    set nets [lmap t $terms {lindex $t 0}]
    foreach net [lmap net $order {expr {$net in $nets ? $net : [continue]}}] {
        set xs [lmap t $terms {expr {[lindex $t 0] eq $net ? [lindex $t 2] : [continue]}}]
        set left [tcl::mathfunc::min {*}$xs]
        if {[dict exists $spine_x $net]} {set left [dict get $spine_x $net]}
        set half [expr {[width_of $net] / 2.0}]
        set centre [expr {$y + $direction * ([margin $net] + $half)}]
        rect metal2 [expr {$left - 0.3}] [expr {$centre - $half}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$centre + $half}]
        dict set tracks $net $centre
        if {[dict exists $spine_x $net]} {
            via via2 $left $centre
            dict lappend spine_ends $net $centre
        }
        set y [expr {$centre + $direction * ($half + [margin $net])}]
    }
    return [list $tracks $y]
}

# Each row: gate channel, devices in their guard ring, source and drain channel.
set y 0.0
foreach row $rows units $row_units {
    set well [lindex $row 0]
    set gate_nets [lsort -unique [concat {*}[lmap unit $units {lindex [sides $unit] 0}]]]
    set depth 0.0
    foreach net $gate_nets {set depth [expr {$depth + [width_of $net] + 2 * [margin $net]}]}
    set ring_bottom [expr {$y + $depth + $channel_clear - $track_gap / 2}]
    set device_y [expr {$ring_bottom + $ring_width + $ring_clear}]

    # DEVICES
    set x [expr {$ring_width + $ring_clear}]
    set top $device_y
    set terms {}
    foreach unit $units {
        lassign $unit name kind params nets
        set pad [expr {[string match res* $kind] ? 0.5 : 0}]
        set body [lindex $nets 3]
        if {$body ne ""} {
            if {$well ne "n" || ![string match p* $kind]} {error "$name: only a PMOS in an NMOS row takes its own body"}
            set pad 1.0
        }
        lassign [place $name $kind $params [expr {$x + $pad}] $device_y] right unit_top contacts
        lappend terms {*}[terminals $unit $contacts]

        # A PMOS with a body of its own gets an n-well island, with its tap on the left
        if {$body ne ""} {
            set tap_top [expr {$unit_top - 0.3}]
            rect nwell $x $device_y [expr {$x + $pad + 0.2}] $unit_top
            rect nsubdiff [expr {$x + 0.2}] [expr {$device_y + 0.3}] [expr {$x + 0.8}] $tap_top
            rect nsubdiffcont [expr {$x + 0.415}] [expr {$device_y + 0.515}] [expr {$x + 0.585}] [expr {$tap_top - 0.215}]
            rect locali [expr {$x + 0.3}] [expr {$device_y + 0.4}] [expr {$x + 0.7}] [expr {$tap_top - 0.1}]
            rect viali [expr {$x + 0.415}] [expr {$device_y + 0.6}] [expr {$x + 0.585}] [expr {$tap_top - 0.3}]
            rect metal1 [expr {$x + 0.37}] [expr {$device_y + 0.5}] [expr {$x + 0.63}] [expr {$tap_top - 0.2}]
            lappend terms [list $body up [expr {$x + 0.5}] [expr {$tap_top - 0.2}]]
        }
        set x [expr {$right + $pad + $unit_gap}]
        set top [expr {max($top, $unit_top)}]
    }

    # GUARD RING
    # Tied to its rail on the left side.
    set x2 [expr {$x - $unit_gap + $ring_clear + $ring_width}]
    set y2 [expr {$top + $ring_clear + $ring_width}]
    if {$well eq "n"} {
        lassign {psubdiff psubdiffcont VSS} tap contact rail
    } else {
        lassign {nsubdiff nsubdiffcont VIN} tap contact rail
        rect nwell -0.2 [expr {$ring_bottom - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    }
    tap_ring $tap $contact 0 $ring_bottom $x2 $y2 $ring_width
    set inset [expr {($ring_width - 0.17) / 2}]
    rect viali $inset [expr {$ring_bottom + 1.0}] [expr {$ring_width - $inset}] [expr {$y2 - 1.0}]
    rect metal1 0.07 [expr {$ring_bottom + 0.9}] [expr {$ring_width - 0.07}] [expr {$y2 - 0.9}]
    set middle [expr {($ring_bottom + $y2) / 2}]
    via via1 [expr {$ring_width / 2}] $middle
    rect metal2 [expr {[dict get $spine_x $rail] - 0.3}] [expr {$middle - 0.5}] [expr {$ring_width / 2 + 0.2}] [expr {$middle + 0.5}]
    via via2 [dict get $spine_x $rail] $middle
    dict lappend spine_ends $rail $middle

    # The output capacitor's VSS sheet lies over the rows in the macro. A PMOS row is shielded from it by
    # a metal2 plate on VIN, so that its gate lines keep following VIN.
    if {$well eq "p"} {rect metal2 0 $ring_bottom $x2 $y2}

    # The source strap of an array meets its rail once, beside the ring tie of the array's first row.
    foreach {strap strap_rail} $straps {
        if {$strap in $tied || $strap ni [concat {*}[lmap unit $units {lindex $unit 3}]]} continue
        set tie_y [expr {$middle + 1.5}]
        set from [dict get $spine_x $strap_rail]
        set to [dict get $spine_x $strap]
        rect metal2 [expr {min($from, $to) - 0.3}] [expr {$tie_y - 0.3}] [expr {max($from, $to) + 0.3}] [expr {$tie_y + 0.3}]
        foreach net [list $strap $strap_rail] x [list $to $from] {
            via via2 $x $tie_y
            dict lappend spine_ends $net $tie_y
        }
        lappend tied $strap
    }

    # WIRES
    # Metal1 straight down from the gates and straight up from sources and drains, metal4 from the MIM.
    set down [lmap t $terms {expr {[lindex $t 1] eq "down" ? $t : [continue]}}]
    set up [lmap t $terms {expr {[lindex $t 1] eq "up" ? $t : [continue]}}]
    lassign [channel $down [expr {$ring_bottom - $channel_clear}] -1] tracks
    foreach t $down {
        lassign $t net - x end
        set track [dict get $tracks $net]
        rect metal1 [expr {$x - 0.13}] [expr {$track - 0.2}] [expr {$x + 0.13}] [expr {$end + 0.05}]
        via via1 $x $track
    }
    lassign [channel $up [expr {$y2 + $channel_clear}] 1] tracks y
    foreach t $up {
        lassign $t net - x end layer
        set track [dict get $tracks $net]
        if {$layer eq "metal4"} {
            rect metal4 [expr {$x - 0.25}] [expr {$end - 0.05}] [expr {$x + 0.25}] [expr {$track + 0.25}]
            rect metal3 [expr {$x - 0.3}] [expr {$track - 0.3}] [expr {$x + 0.3}] [expr {$track + 0.3}]
            via via3 $x $track
            via via2 $x $track
        } else {
            rect metal1 [expr {$x - 0.13}] [expr {$end - 0.05}] [expr {$x + 0.13}] [expr {$track + 0.2}]
            via via1 $x $track
        }
    }
    set y [expr {$y + 1.0}]
}

# SPINES AND PORTS
dict for {net ys} $spine_ends {
    set x [dict get $spine_x $net]
    set half [expr {[width_of $net] / 2.0}]
    set low [tcl::mathfunc::min {*}$ys]
    set high [tcl::mathfunc::max {*}$ys]
    rect metal3 [expr {$x - $half}] [expr {$low - 0.3}] [expr {$x + $half}] [expr {$high + 0.3}]
    if {$net in $ports} {
        box [on_grid [expr {$x - $half}]] [on_grid [expr {$high - 0.3}]] [on_grid [expr {$x + $half}]] [on_grid [expr {$high + 0.3}]]
        label $net c metal3
        port make
    }
}

# OUTPUT
select top cell
puts "dunrail_core: [box values]"
cd $build
save dunrail_core
gds write [file dirname $build]/dunrail_core
cd $root
quit -noprompt
