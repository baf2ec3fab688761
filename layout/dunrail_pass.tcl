# Run in Magic from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dunrail_pass.tcl

set root [pwd]
source layout/draw.tcl
set build [file normalize build/layout/dunrail_pass]
file mkdir $build
drc off
units microns
load dunrail_pass
units microns

# STRAP SIZING
# Every path between the VIN and VOUT ports and MP's fingers is sized for 15 mA, the fast range's 10 mA
# and half again, at no more than 1 mA per um of metal width and 0.1 mA per via cut. The script stops
# on any width or cut count below that.
set current 15.0
proc width_for {milliamps} {return [expr {$milliamps / 1.0}]}
proc cuts_for {milliamps} {return [expr {int(ceil($milliamps / 0.1 - 1e-9))}]}

proc need {what have want} {
    if {$have < $want - 1e-9} {error "$what: $have where $want is needed"}
}

# Cuts of a contact area as Magic writes them (border, cut, spacing)
set cut_rules {licon {0 0.17 0.17} mcon {0 0.17 0.19} via1 {0.055 0.15 0.17} via2 {0.04 0.2 0.2}
               via3 {0.06 0.2 0.2} via4 {0.19 0.8 0.8}}
proc cuts {type x1 y1 x2 y2} {
    lassign [dict get $::cut_rules $type] border size space
    set count 1
    foreach length [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]] {
        set count [expr {$count * int(floor(($length - 2 * $border + $space) / ($size + $space) + 1e-6))}]
    }
    return $count
}

proc cut_area {type x1 y1 x2 y2} {
    set x1 [on_grid $x1]; set y1 [on_grid $y1]; set x2 [on_grid $x2]; set y2 [on_grid $y2]
    rect $type $x1 $y1 $x2 $y2
    return [cuts $type $x1 $y1 $x2 $y2]
}

# Via1 on a source or drain strip. The strip is narrower than the via's pad, so metal1 is drawn
# 0.03 um past the pad at both ends.
proc strip_via {x y1 y2} {
    rect metal1 [expr {$x - 0.13}] [expr {$y1 - 0.03}] [expr {$x + 0.13}] [expr {$y2 + 0.03}]
    return [cut_area via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2]
}

# Via1 with its pads stretched sideways
proc flat_via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Straight wire, flush with its ends
proc wire {layer x1 y1 x2 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] [expr {min($y1, $y2)}] [expr {$x1 + $half}] [expr {max($y1, $y2)}]
    } else {
        rect $layer [expr {min($x1, $x2)}] [expr {$y1 - $half}] [expr {max($x1, $x2)}] [expr {$y1 + $half}]
    }
}

# Plate on metal3 to metal5, returns its via3 and via4 cuts
proc plate {x1 y1 x2 y2} {
    foreach layer {metal3 metal4 metal5} {rect $layer $x1 $y1 $x2 $y2}
    set via3 [cut_area via3 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]]
    set via4 [cut_area via4 [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]]
    return [list $via3 $via4]
}

# Tap ring with contacts and metal1 all round
proc tied_ring {tap contact x1 y1 x2 y2 width} {
    tap_ring $tap $contact $x1 $y1 $x2 $y2 $width
    foreach {a b c d} [ring_sides $x1 $y1 $x2 $y2 $width] {
        rect metal1 [expr {$a + 0.07}] [expr {$b + 0.07}] [expr {$c - 0.07}] [expr {$d - 0.07}]
    }
    set inset [expr {($width - 0.17) / 2}]
    rect viali [expr {$x1 + $inset}] [expr {$y1 + $inset}] [expr {$x2 - $inset}] [expr {$y1 + $width - $inset}]
    rect viali [expr {$x1 + $inset}] [expr {$y2 - $width + $inset}] [expr {$x2 - $inset}] [expr {$y2 - $inset}]
    rect viali [expr {$x1 + $inset}] [expr {$y1 + $width + 0.2}] [expr {$x1 + $width - $inset}] [expr {$y2 - $width - 0.2}]
    rect viali [expr {$x2 - $width + $inset}] [expr {$y1 + $width + 0.2}] [expr {$x2 - $inset}] [expr {$y2 - $width - 0.2}]
}

proc label_port {name layer x1 y1 x2 y2} {
    box [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    label $name c $layer
    port make
}

# DEVICES
# Kit device at x y, with its box and its diffusion, gate and ring contacts in place, left to right
proc device {name kind params x y} {
    place $name $kind $params $x $y
    select cell $name
    move to [on_grid $x] [on_grid $y]
    select clear
    set layers {diff {pdiffc ndiffc} gate polycont ring {nsubdiffcont psubdiffcont}}
    lassign [placed_shapes $name [concat {*}[dict values $layers]]] box shapes
    set result [dict create box $box]
    dict for {key names} $layers {
        dict set result $key [lsort -real -index 0 [lmap r $shapes {expr {[lindex $r 0] in $names ? [lrange $r 1 end] : [continue]}}]]
    }
    return $result
}

# Moves a placed device sideways
proc shift {name parts dx} {
    set dx [on_grid $dx]
    select cell $name
    lassign [box values] x1 y1
    move to [on_grid [expr {$x1 + $dx}]] $y1
    select clear
    dict for {key rects} $parts {
        if {$key eq "box"} {set rects [list $rects]}
        set rects [lmap r $rects {lreplace $r 0 2 [expr {[lindex $r 0] + $dx}] [lindex $r 1] [expr {[lindex $r 2] + $dx}]}]
        dict set parts $key [expr {$key eq "box" ? [lindex $rects 0] : $rects}]
    }
    return $parts
}

proc centre_x {r} {return [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]}
proc centre_y {r} {return [expr {([lindex $r 1] + [lindex $r 3]) / 2.0}]}

# A generated guard ring is local interconnect only. Its sides get mcon and metal1, which stop short of
# the corners, because the generator's own ring vias break the mcon spacing at the corners in the GDS.
proc ring_metal {parts} {
    foreach r [dict get $parts ring] {
        lassign $r x1 y1 x2 y2
        rect viali $x1 $y1 $x2 $y2
        if {$x2 - $x1 > $y2 - $y1} {
            rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
        } else {
            rect metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]
        }
    }
}

# Metal1 outline of a generated guard ring
proc ring_of {parts} {
    set rects [dict get $parts ring]
    set x1 [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap r $rects {lindex $r 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap r $rects {lindex $r 3}]]
    return [list [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]]
}

# First or last strip into its ring
proc strip_to_ring {parts index} {
    lassign [lindex [dict get $parts diff] $index] x1 y1 x2 y2
    lassign [ring_of $parts] rx1 - rx2
    set middle [expr {($y1 + $y2) / 2}]
    set y1 [expr {max($y1, $middle - 0.5)}]
    set y2 [expr {min($y2, $middle + 0.5)}]
    if {$index == 0} {
        rect metal1 [expr {$rx1 + 0.1}] $y1 [expr {$x2 + 0.03}] $y2
    } else {
        rect metal1 [expr {$x1 - 0.03}] $y1 [expr {$rx2 - 0.1}] $y2
    }
}

proc sources_and_drains {parts} {
    set sources {}
    set drains {}
    set index 0
    foreach r [dict get $parts diff] {
        if {$index % 2} {lappend drains [centre_x $r]} else {lappend sources [centre_x $r]}
        incr index
    }
    return [list $sources $drains]
}

# FLOORPLAN (um)
set cell_width 44.4
set ring_width 0.6              ;# the cell's p-tap ring and MP's n-tap ring
set band_height [expr {[width_for $current] + 1.0}]
set band_gap 1.6                ;# metal5 spacing between plates
set vss_top 3.0                 ;# VSS plate along the bottom edge
set vout_bottom [expr {$vss_top + $band_gap}]
set channel_x [expr {$cell_width - 1.2}]   ;# IBLEED between MP's n-well and the cell's ring
set guard {guard 1}

# MP ROWS
# Each row is two devices of 37 fingers either side of an n-tap column, because no diffusion may lie
# more than 15 um from a tap. Strips alternate from VIN at both ends of a row, so the column stands
# between two VOUT strips.
set rows 5
set half_fingers 37
set fingers [expr {$rows * 2 * $half_fingers}]
set row_pitch 6.6
set tap_gap 1.2
set mp_left 3.0
set first_row [expr {$vout_bottom + $band_height + 0.45}]
set mp_params [list w 5 l 0.18 nf $half_fingers guard 0 topc 1 botc 1]
set row_y {}
set row_strips {}
set row_pads {}
for {set k 0} {$k < $rows} {incr k} {
    set centre [expr {$first_row + $k * $row_pitch}]
    lappend row_y $centre
    set left [device MP_[expr {$k + 1}]a pfet_01v8 $mp_params $mp_left [expr {$centre - 3.0}]]
    set right_x [expr {[lindex [dict get $left box] 2] - 0.36 + $tap_gap}]
    set right [device MP_[expr {$k + 1}]b pfet_01v8 $mp_params $right_x [expr {$centre - 3.0}]]
    set strips {}
    set index 0
    foreach r [dict get $left diff] {lappend strips [list [centre_x $r] [expr {$index % 2 ? "VOUT" : "VIN"}]]; incr index}
    set index 0
    foreach r [dict get $right diff] {lappend strips [list [centre_x $r] [expr {$index % 2 ? "VIN" : "VOUT"}]]; incr index}
    lappend row_strips $strips
    lappend row_pads [concat [dict get $left gate] [dict get $right gate]]
}
set contact [lindex [dict get $left diff] 0]
set strip_width [expr {[lindex $contact 2] - [lindex $contact 0] + 0.06}]
set diff_left [expr {[lindex $row_strips 0 0 0] - 0.145}]
set diff_right [expr {[lindex $row_strips 0 end 0] + 0.145}]
set column_x [expr {[lindex [dict get $left box] 2] - 0.18 + $tap_gap / 2}]
set bottom_row [lindex $row_y 0]
set top_row [lindex $row_y end]

# N-tap column, tied to the VIN stripes
set column_low [expr {$bottom_row - 2.5}]
set column_high [expr {$top_row + 2.5}]
rect nsubdiff [expr {$column_x - 0.25}] $column_low [expr {$column_x + 0.25}] $column_high
rect nsubdiffcont [expr {$column_x - 0.085}] [expr {$column_low + 0.12}] [expr {$column_x + 0.085}] [expr {$column_high - 0.12}]
rect locali [expr {$column_x - 0.15}] [expr {$column_low + 0.05}] [expr {$column_x + 0.15}] [expr {$column_high - 0.05}]
for {set k 0} {$k < $rows} {incr k} {
    set centre [lindex $row_y $k]
    rect viali [expr {$column_x - 0.085}] [expr {$centre - 2.2}] [expr {$column_x + 0.085}] [expr {$centre + 2.2}]
    rect metal1 [expr {$column_x - 0.15}] [expr {$centre - 2.3}] [expr {$column_x + 0.15}] [expr {$centre + 2.3}]
    set low [expr {$k % 2 ? $centre - 2.1 : $centre + 0.35}]
    cut_area via1 [expr {$column_x - 0.13}] $low [expr {$column_x + 0.13}] [expr {$low + 1.75}]
}

# GATE BARS AND BUSES
# Bars below, between and above the rows, each meeting both buses
set bus_left [list [expr {$diff_left - 1.0}] [expr {$diff_left - 0.4}]]
set bus_right [list [expr {$diff_right + 0.4}] [expr {$diff_right + 1.0}]]
set bus_x [expr {([lindex $bus_right 0] + [lindex $bus_right 1]) / 2}]
set bar_bottom [expr {$bottom_row - 3.3}]
set bar_top [expr {$top_row + 3.3}]
for {set k 0} {$k <= $rows} {incr k} {
    if {$k == 0} {
        set low $bar_bottom
    } else {
        set pads [lmap r [lindex $row_pads [expr {$k - 1}]] {expr {[lindex $r 1] > [lindex $row_y [expr {$k - 1}]] ? $r : [continue]}}]
        set low [expr {[lindex $pads 0 1] - 0.03}]
    }
    if {$k == $rows} {
        set high $bar_top
    } else {
        set pads [lmap r [lindex $row_pads $k] {expr {[lindex $r 1] < [lindex $row_y $k] ? $r : [continue]}}]
        set high [expr {[lindex $pads 0 3] + 0.03}]
    }
    rect metal1 [lindex $bus_left 0] $low [lindex $bus_right 1] $high
}
rect metal1 [lindex $bus_left 0] $bar_bottom [lindex $bus_left 1] $bar_top
rect metal1 [lindex $bus_right 0] $bar_bottom [lindex $bus_right 1] $bar_top
rect metal2 [lindex $bus_right 0] $bar_bottom [lindex $bus_right 1] $bar_top
cut_area via1 [expr {[lindex $bus_right 0] + 0.1}] [expr {$bar_bottom + 0.1}] [expr {[lindex $bus_right 1] - 0.1}] [expr {$bar_top - 0.1}]

# MP'S N-WELL AND RING
set ring_x1 [expr {$diff_left - 2.0}]
set ring_x2 [expr {$diff_right + 2.0}]
set ring_y1 [expr {$bottom_row - 4.36}]
set ring_y2 [expr {$top_row + 4.36}]
rect nwell [expr {$ring_x1 - 0.2}] [expr {$ring_y1 - 0.2}] [expr {$ring_x2 + 0.2}] [expr {$ring_y2 + 0.2}]
tied_ring nsubdiff nsubdiffcont $ring_x1 $ring_y1 $ring_x2 $ring_y2 $ring_width

# SOURCE AND DRAIN STRAPS
# VIN takes the upper half of rows 1, 3 and 5 and the lower half of rows 2 and 4, so neighbouring rows
# share a metal2 stripe.
set finger_current [expr {$current / $fingers}]
need "MP strip width" $strip_width [width_for $finger_current]
need "licon of an MP strip" [cuts licon {*}$contact] [cuts_for $finger_current]
need "mcon of an MP strip" [cuts mcon {*}$contact] [cuts_for $finger_current]
for {set k 0} {$k < $rows} {incr k} {
    set centre [lindex $row_y $k]
    foreach strip [lindex $row_strips $k] {
        lassign $strip x net
        if {($net eq "VIN") == ($k % 2 == 0)} {
            set count [strip_via $x [expr {$centre + 0.35}] [expr {$centre + 2.3}]]
        } else {
            set count [strip_via $x [expr {$centre - 2.3}] [expr {$centre - 0.35}]]
        }
        need "via1 on an MP strip" $count [cuts_for $finger_current]
    }
}

# Stripes: net, y1, y2, rows served
set stripes [list [list VOUT [expr {$bottom_row - 2.9}] [expr {$bottom_row - 0.15}] 1]]
for {set k 0} {$k < $rows - 1} {incr k} {
    lappend stripes [list [expr {$k % 2 ? "VOUT" : "VIN"}] [expr {[lindex $row_y $k] + 0.15}] \
                          [expr {[lindex $row_y [expr {$k + 1}]] - 0.15}] 2]
}
lappend stripes [list VIN [expr {$top_row + 0.15}] [expr {$top_row + 2.9}] 1]
foreach stripe $stripes {
    lassign $stripe - y1 y2
    rect metal2 $diff_left $y1 $diff_right $y2
}

# Metal3 fingers, VIN at both ends and alternating with VOUT. Each finger takes the strips nearest to
# it, so the end fingers carry half the current of the others and are half as wide.
set comb_gap 0.4
set comb_count 9
set full [expr {floor((($diff_right - $diff_left) - ($comb_count - 1) * $comb_gap) / ($comb_count - 1) / 0.01) * 0.01}]
set comb {}
set x $diff_left
for {set i 0} {$i < $comb_count} {incr i} {
    set finger_width [expr {$i == 0 || $i == $comb_count - 1 ? $full / 2 : $full}]
    lappend comb [list [expr {$i % 2 ? "VOUT" : "VIN"}] $x [expr {$x + $finger_width}]]
    set x [expr {$x + $finger_width + $comb_gap}]
}
set vout_top [expr {$bottom_row - 0.45}]
set vin_bottom [expr {$top_row + 0.45}]
set vin_top [expr {$vin_bottom + $band_height}]
set net_width {VIN 0.0 VOUT 0.0}
foreach finger $comb {
    lassign $finger net x1 x2
    dict set net_width $net [expr {[dict get $net_width $net] + $x2 - $x1}]
}
foreach finger $comb {
    lassign $finger net x1 x2
    set share [expr {($x2 - $x1) / [dict get $net_width $net]}]
    need "$net finger width" [expr {$x2 - $x1}] [width_for [expr {$share * $current}]]
    if {$net eq "VIN"} {
        rect metal3 $x1 [expr {$bottom_row + 0.15}] $x2 [expr {$vin_bottom + 0.5}]
    } else {
        rect metal3 $x1 [expr {$vout_top - 0.5}] $x2 [expr {$top_row - 0.15}]
    }
    foreach stripe [lrange $stripes 1 end-1] {
        lassign $stripe stripe_net y1 y2 served
        if {$stripe_net ne $net} continue
        set stripe_current [expr {$share * $current * $served / $rows}]
        need "$net stripe height" [expr {$y2 - $y1}] [width_for $stripe_current]
        need "via2 of a $net finger" [cut_area via2 [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]] \
            [cuts_for $stripe_current]
    }
}

# Outer stripes under their own plates
set row_current [expr {$current / $rows}]
need "via2 under the VOUT plate" [cut_area via2 [expr {$diff_left + 0.1}] [expr {$bottom_row - 2.8}] [expr {$diff_right - 0.1}] [expr {$vout_top - 0.1}]] \
    [cuts_for $row_current]
need "via2 under the VIN plate" [cut_area via2 [expr {$diff_left + 0.1}] [expr {$vin_bottom + 0.1}] [expr {$diff_right - 0.1}] [expr {$top_row + 2.8}]] \
    [cuts_for $row_current]

# PLATES
# VIN above MP, VOUT below it, VSS along the bottom edge
foreach {net y1 y2} [list VOUT $vout_bottom $vout_top VIN $vin_bottom $vin_top] {
    need "$net plate height" [expr {$y2 - $y1}] [width_for $current]
    lassign [plate 0 $y1 $cell_width $y2] via3 via4
    need "via3 of the $net plate" $via3 [cuts_for $current]
    need "via4 of the $net plate" $via4 [cuts_for $current]
}
plate 0 0 $cell_width $vss_top

# MP's ring to the VIN plate, clear of X above the right bus
for {set x [expr {$ring_x1 + 1.5}]} {$x < [lindex $bus_right 0] - 1.0} {set x [expr {$x + 2.0}]} {
    via via1 $x [expr {$ring_y2 - $ring_width / 2}]
    via via2 $x [expr {$ring_y2 - $ring_width / 2}]
}

# BLEED MIRROR
# Sources on the lower half of the fingers to the VSS plate, MB2's drains on the upper half to the VOUT
# plate
set mb2 [device MB2 nfet_01v8 [list w 2 l 1 nf 13 topc 0 botc 1 {*}$guard] 1.0 0.8]
set mb1 [device MB1 nfet_01v8 [list w 2 l 1 nf 1 topc 0 botc 1 {*}$guard] [expr {[lindex [dict get $mb2 box] 2] + 1.0}] 0.8]
set gate_y [centre_y [lindex [dict get $mb2 gate] 0]]
lassign [lindex [dict get $mb2 diff] 0] - low - high
set middle [expr {($low + $high) / 2}]
foreach parts [list $mb2 $mb1] {
    ring_metal $parts
    set pads [dict get $parts gate]
    rect metal1 [expr {[lindex $pads 0 0] - 0.06}] [expr {[lindex $pads 0 1] - 0.03}] [expr {[lindex $pads end 2] + 0.06}] [expr {[lindex $pads 0 3] + 0.03}]
    flat_via1 [centre_x [lindex $pads end]] $gate_y
    lassign [ring_of $parts] rx1 ry1 rx2
    rect metal1 [expr {$rx1 + 0.6}] 0.5 [expr {$rx2 - 0.6}] [expr {$ry1 + 0.2}]

    lassign [sources_and_drains $parts] sources
    foreach x $sources {strip_via $x [expr {$low + 0.05}] [expr {$middle - 0.15}]}
    set sx1 [expr {[lindex $sources 0] - 0.3}]
    set sx2 [expr {[lindex $sources end] + 0.3}]
    rect metal2 $sx1 $low $sx2 [expr {$middle - 0.1}]
    need "via2 of a bleed source" [cut_area via2 [expr {$sx1 + 0.1}] [expr {$low + 0.05}] [expr {$sx2 - 0.1}] [expr {$middle - 0.15}]] 1
}
lassign [sources_and_drains $mb2] - drains
foreach x $drains {strip_via $x [expr {$middle + 0.15}] [expr {$high - 0.05}]}
set dx1 [expr {[lindex $drains 0] - 0.2}]
set dx2 [expr {[lindex $drains end] + 0.2}]
rect metal2 $dx1 [expr {$middle + 0.1}] $dx2 [expr {$vout_bottom + 1.0}]
cut_area via2 [expr {$dx1 + 0.1}] [expr {$vout_bottom + 0.1}] [expr {$dx2 - 0.1}] [expr {$vout_bottom + 0.9}]

# IBLEED, out along the right edge
set mb1_drain [centre_x [lindex [dict get $mb1 diff] 1]]
strip_via $mb1_drain [expr {$low + 0.05}] [expr {$middle - 0.15}]
rect metal2 [expr {$mb1_drain - 0.2}] [expr {$gate_y - 0.15}] [expr {$mb1_drain + 0.2}] [expr {$middle - 0.1}]
set ibleed_y [lindex $row_y 1]
rect metal2 [expr {[centre_x [lindex [dict get $mb2 gate] end]] - 0.16}] [expr {$gate_y - 0.15}] [expr {$channel_x + 0.2}] [expr {$gate_y + 0.15}]
wire metal2 $channel_x [expr {$gate_y - 0.15}] $channel_x [expr {$ibleed_y + 0.3}]
rect metal2 $channel_x [expr {$ibleed_y - 0.3}] $cell_width [expr {$ibleed_y + 0.3}]

# VSS ties on the cell's ring
for {set x 1.5} {$x < $cell_width - 1.0} {set x [expr {$x + 2.0}]} {
    via via1 $x [expr {$ring_width / 2}]
    via via2 $x [expr {$ring_width / 2}]
}

# ENABLE DELAY
# MINP1 and MPU on the VIN plate's top edge, MINP2 above MINP1, CEN and MINN above them
set p_row [expr {$vin_top - 0.7}]
set minp1 [device MINP1 pfet_01v8_lvt [list w 0.42 l 20 nf 1 topc 1 botc 0 {*}$guard] 0.8 $p_row]
set minp2 [device MINP2 pfet_01v8_lvt [list w 0.42 l 20 nf 1 topc 0 botc 1 {*}$guard] 0.8 [expr {[lindex [dict get $minp1 box] 3] + 1.0}]]
set mpu [device MPU pfet_01v8_lvt [list w 1 l 0.5 nf 1 topc 1 botc 0 {*}$guard] [expr {$bus_x - 1.6}] $p_row]

# MPU's drain over the right bus
set mpu [shift MPU $mpu [expr {$bus_x - [centre_x [lindex [dict get $mpu diff] 1]]}]]
set nwell_top [lindex [dict get $minp2 box] 3]
rect nwell 0.8 $p_row [lindex [dict get $mpu box] 2] $nwell_top

set n_row [expr {$nwell_top + 1.5}]
set cen [device CEN nfet_01v8 [list w 20 l 20 nf 1 topc 1 botc 1 {*}$guard] 0.8 $n_row]
set minn [device MINN nfet_01v8 [list w 0.42 l 0.15 nf 1 topc 1 botc 0 {*}$guard] 26.0 $n_row]
set cell_top [expr {[lindex [dict get $cen box] 3] + 0.8}]
foreach parts [list $minp1 $minp2 $mpu $cen $minn] {ring_metal $parts}

# VIN ties
strip_to_ring $minp1 1
strip_to_ring $mpu 0
foreach parts [list $minp1 $mpu] {
    lassign [ring_of $parts] rx1 ry1 rx2
    set tie_y [expr {$ry1 + 0.115}]
    for {set x [expr {$rx1 + 0.8}]} {$x < $rx2 - 0.8 && $x < $bus_x - 0.6} {set x [expr {$x + 2.0}]} {
        flat_via1 $x $tie_y
        via via2 $x $tie_y
    }
}
lassign [ring_of $minp1] - - - ry2
lassign [ring_of $minp2] rx1 ry1
rect metal1 [expr {$rx1 + 0.8}] [expr {$ry2 - 0.2}] [expr {$rx1 + 2.8}] [expr {$ry1 + 0.2}]

# pullup
set x [centre_x [lindex [dict get $minp1 diff] 0]]
foreach parts [list $minp1 $minp2] {
    set y [centre_y [lindex [dict get $parts diff] 0]]
    strip_via $x [expr {$y - 0.13}] [expr {$y + 0.13}]
}
wire metal2 $x [expr {[centre_y [lindex [dict get $minp1 diff] 0]] - 0.13}] $x [expr {[centre_y [lindex [dict get $minp2 diff] 0]] + 0.13}]

# VSS ties
strip_to_ring $cen 0
strip_to_ring $cen 1
strip_to_ring $minn 0
lassign [ring_of $cen] rx1 ry1 rx2 ry2
rect metal1 0.5 [expr {$ry1 + 0.8}] [expr {$rx1 + 0.2}] [expr {$ry2 - 0.8}]
rect metal1 [expr {$rx1 + 0.8}] [expr {$ry2 - 0.2}] [expr {$rx2 - 0.8}] [expr {$cell_top - 0.5}]
lassign [ring_of $minn] mx1 my1 mx2 my2
rect metal1 [expr {$rx2 - 0.2}] [expr {($my1 + $my2) / 2 - 0.2}] [expr {$mx1 + 0.2}] [expr {($my1 + $my2) / 2 + 0.2}]

# enable
set enable_y [expr {$nwell_top + 0.75}]
foreach parts [list $minp2 $minn] {
    set strip [lindex [dict get $parts diff] 1]
    set x [centre_x $strip]
    set y [centre_y $strip]
    strip_via $x [expr {$y - 0.13}] [expr {$y + 0.13}]
    wire metal2 $x [expr {$y + ($y < $enable_y ? -0.13 : 0.13)}] $x $enable_y
}
set pad [lindex [dict get $mpu gate] 0]
flat_via1 [centre_x $pad] [centre_y $pad]
wire metal2 [centre_x $pad] [expr {[centre_y $pad] - 0.13}] [centre_x $pad] $enable_y
set pad [lindex [lsort -real -index 1 [dict get $cen gate]] 0]
set cen_gate [centre_x $pad]
flat_via1 $cen_gate [centre_y $pad]
wire metal2 $cen_gate [expr {[centre_y $pad] + 0.13}] $cen_gate $enable_y
rect metal2 [expr {$cen_gate - 0.2}] [expr {$enable_y - 0.2}] [expr {$bus_x + 0.2}] [expr {$enable_y + 0.2}]

# ENB, on metal3
set enb_x 24.5
set enb_y [expr {[lindex [dict get $minn box] 3] + 0.5}]
set pad [lindex [dict get $minp1 gate] 0]
set pad2 [lindex [dict get $minp2 gate] 0]
set stub_x [expr {[lindex $pad 2] - 1.5}]
flat_via1 $stub_x [centre_y $pad]
flat_via1 $stub_x [centre_y $pad2]
wire metal2 $stub_x [expr {[centre_y $pad] - 0.13}] $stub_x [expr {[centre_y $pad2] + 0.13}] 0.32
set gap_y [expr {([lindex [dict get $minp1 box] 3] + [lindex [dict get $minp2 box] 1]) / 2}]
rect metal2 [expr {$stub_x - 0.16}] [expr {$gap_y - 0.2}] [expr {$enb_x + 0.2}] [expr {$gap_y + 0.2}]
via via2 $enb_x $gap_y
set pad [lindex [dict get $minn gate] 0]
flat_via1 [centre_x $pad] [centre_y $pad]
wire metal2 [centre_x $pad] [expr {[centre_y $pad] - 0.13}] [centre_x $pad] [expr {$enb_y + 0.2}] 0.32
via via2 [centre_x $pad] $enb_y
rect metal3 [expr {$enb_x - 0.2}] [expr {$gap_y - 0.2}] [expr {$enb_x + 0.2}] [expr {$enb_y + 0.2}]
rect metal3 [expr {$enb_x - 0.2}] [expr {$enb_y - 0.2}] $cell_width [expr {$enb_y + 0.2}]

# X to the right bus and its port
set strip [lindex [dict get $mpu diff] 1]
strip_via $bus_x [expr {[centre_y $strip] - 0.2}] [expr {[centre_y $strip] + 0.2}]
wire metal2 $bus_x [expr {[centre_y $strip] + 0.2}] $bus_x $bar_top
set x_y [lindex $row_y 2]
rect metal2 [lindex $bus_right 0] [expr {$x_y - 0.3}] $cell_width [expr {$x_y + 0.3}]

# CELL RING AND PORTS
tied_ring psubdiff psubdiffcont 0 0 $cell_width $cell_top $ring_width
foreach {name y} [list X $x_y IBLEED $ibleed_y ENB $enb_y] {
    if {$name ne "ENB"} {via via2 [expr {$cell_width - 0.5}] $y}
    rect metal3 [expr {$cell_width - 1.2}] [expr {$y - 0.5}] $cell_width [expr {$y + 0.5}]
    label_port $name metal3 [expr {$cell_width - 1.2}] [expr {$y - 0.5}] $cell_width [expr {$y + 0.5}]
}
label_port VIN metal5 0 $vin_bottom 2.0 $vin_top
label_port VOUT metal5 0 $vout_bottom 2.0 $vout_top
label_port VSS metal5 0 0 2.0 $vss_top

# OUTPUT
select top cell
puts "dunrail_pass: [box values]"
cd $build
save dunrail_pass
gds write [file dirname $build]/dunrail_pass
cd $root
quit -noprompt
