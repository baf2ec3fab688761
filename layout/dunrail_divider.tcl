# Run in Magic from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dunrail_divider.tcl

# SEGMENTS
# Every unit of the schematic is two series segments of W 2 L 45.5, so each unit takes a pair of places
# mirrored about the middle of one row and all four share one centroid in both directions. The end
# dummies are two segments each. Left to right: name, lower end, upper end.
set segments {
    RD1A VSS  VSS
    RD1B VSS  VSS
    R2B  tap2 mid2
    R1A  VOUT mid1
    R3B  tap3 mid3
    R4B  VSS  mid4
    R4A  tap3 mid4
    R3A  tap2 mid3
    R1B  FB   mid1
    R2A  FB   mid2
    RD2A VSS  VSS
    RD2B VSS  VSS
}
set segment_params {w 2 l 45.5 guard 0 wmax 2}

# SPACINGS (um)
set ring_width 0.6
set ring_clear 0.6
set segment_pad 0.5      ;# each side of a segment, as for the core's resistor chains
set segment_gap 0.5
set wire_width 0.4
set track_gap 0.4
set channel_clear 0.6
set strap_width 3.0
set cff_clear 1.8        ;# FB's via pads to CFF's plate, over the 1.34 um of capm.11

# Metal3 straps of the ports on the left, over the dummies
set strap_x {VSS 1.5 VOUT 5.1}

# BUILD
set root [pwd]
source layout/draw.tcl
set build [file normalize build/layout/dunrail_divider]
file mkdir $build
drc off
units microns
load dunrail_divider
units microns

# CFF
# The top plate is FB, the bottom plate VOUT. Its right edge is the ring's, so FB reaches the
# right edge over it.
set pitch [expr {2 + 2 * $segment_pad + $segment_gap}]
set ring_right [expr {[llength $segments] / 3 * $pitch - $segment_gap + 2 * ($ring_clear + $ring_width)}]
lassign [place CFF cap_mim_m3_1 {w 32 l 32 wmax 32 lmax 32} 0 0] cff_width cff_top cff_contacts
set cff_x [expr {$ring_right - $cff_width}]
select cell CFF
move e $cff_x
select clear
set plate [lsearch -inline -index 0 $cff_contacts mimcapcontact]
lset plate 1 [expr {[lindex $plate 1] + $cff_x}]
lset plate 3 [expr {[lindex $plate 3] + $cff_x}]

# CHANNELS
# Metal2 tracks below and above the row, FB nearest to CFF
proc tracks {nets base} {
    global wire_width track_gap
    set result [dict create]
    foreach net $nets {
        set base [expr {$base + $track_gap / 2 + $wire_width / 2}]
        dict set result $net $base
        set base [expr {$base + $wire_width / 2 + $track_gap / 2}]
    }
    return [list $result $base]
}
lassign [tracks {FB VOUT tap2 tap3 VSS} [expr {$cff_top + $cff_clear - $wire_width / 2 - $track_gap / 2}]] lower channel_top
set ring_bottom [expr {$channel_top + $channel_clear}]
set device_y [expr {$ring_bottom + $ring_width + $ring_clear}]

# ROW
set x [expr {$ring_width + $ring_clear + $segment_pad}]
set top $device_y
set ends {}
foreach {name low high} $segments {
    lassign [place $name res_high_po_0p35 $segment_params $x $device_y] right unit_top contacts
    set contacts [lsort -real -index 2 $contacts]
    lassign [lindex $contacts 0] - x1 y1 x2
    set middle [expr {($x1 + $x2) / 2}]
    lappend ends [list $low $middle $y1 down] [list $high $middle [lindex $contacts end 4] up]
    set x [expr {$right + 2 * $segment_pad + $segment_gap}]
    set top [expr {max($top, $unit_top)}]
}
set ring_top [expr {$top + $ring_clear + $ring_width}]
lassign [tracks {VSS mid1 mid2 mid3 mid4} [expr {$ring_top + $channel_clear - $track_gap / 2}]] upper cell_top

# GUARD RING
# Substrate ring, tied to the VSS strap on the left side
tap_ring psubdiff psubdiffcont 0 $ring_bottom $ring_right $ring_top $ring_width
set inset [expr {($ring_width - 0.17) / 2}]
rect viali $inset [expr {$ring_bottom + 1.0}] [expr {$ring_width - $inset}] [expr {$ring_top - 1.0}]
rect metal1 0.07 [expr {$ring_bottom + 0.9}] [expr {$ring_width - 0.07}] [expr {$ring_top - 0.9}]
set middle [expr {($ring_bottom + $ring_top) / 2}]
via via1 [expr {$ring_width / 2}] $middle
rect metal2 0.1 [expr {$middle - 0.5}] [expr {[dict get $strap_x VSS] + 0.3}] [expr {$middle + 0.5}]
via via2 [dict get $strap_x VSS] $middle

# WIRES
# Metal1 from each segment's contact to its net's track. A track runs from its first end to its last,
# or to its strap.
foreach side {down up} tracks [list $lower $upper] {
    dict for {net y} $tracks {
        set xs [lmap end $ends {expr {[lindex $end 0] eq $net && [lindex $end 3] eq $side ? [lindex $end 1] : [continue]}}]
        if {[dict exists $strap_x $net]} {
            lappend xs [dict get $strap_x $net]
            via via2 [dict get $strap_x $net] $y
        }
        set half [expr {$wire_width / 2}]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - $half}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + $half}]
    }
    foreach end $ends {
        lassign $end net x contact direction
        if {$direction ne $side} continue
        set y [dict get $tracks $net]
        rect metal1 [expr {$x - 0.13}] [expr {min($y, $contact) - 0.2}] [expr {$x + 0.13}] [expr {max($y, $contact) + 0.2}]
        via via1 $x $y
    }
}

# FB OUTPUT
# CFF's top plate and the FB port hang from the right end of the FB track, on metal4
set fb_x [tcl::mathfunc::max {*}[lmap end $ends {expr {[lindex $end 0] eq "FB" ? [lindex $end 1] : [continue]}}]]
set fb_y [dict get $lower FB]
via via2 $fb_x $fb_y
via via3 $fb_x $fb_y
rect metal3 [expr {$fb_x - 0.4}] [expr {$fb_y - 0.4}] [expr {$fb_x + 0.4}] [expr {$fb_y + 0.4}]
rect metal4 [expr {$fb_x - 0.5}] [expr {[lindex $plate 4] - 1.0}] [expr {$fb_x + 0.5}] [expr {$fb_y + 0.5}]
rect metal4 [expr {$fb_x - 0.5}] [expr {$fb_y - 0.5}] $ring_right [expr {$fb_y + 0.5}]

# STRAPS AND PORTS
# VOUT joins CFF's bottom plate on metal3. VOUT and VSS are labelled at the top edge, FB at the right edge.
set half [expr {$strap_width / 2}]
dict for {net x} $strap_x {
    rect metal3 [expr {$x - $half}] 0 [expr {$x + $half}] $cell_top
}
set vout_x [dict get $strap_x VOUT]
rect metal3 $vout_x 2.0 [expr {$cff_x + 1.0}] [expr {$cff_top - 2.0}]
dict for {net x} $strap_x {
    box [on_grid [expr {$x - $half}]] [on_grid [expr {$cell_top - 0.5}]] [on_grid [expr {$x + $half}]] [on_grid $cell_top]
    label $net n metal3
    port make
}
box [on_grid [expr {$ring_right - 0.5}]] [on_grid [expr {$fb_y - 0.5}]] [on_grid $ring_right] [on_grid [expr {$fb_y + 0.5}]]
label FB e metal4
port make

# OUTPUT
select top cell
puts "dunrail_divider: [box values]"
cd $build
save dunrail_divider
gds write [file dirname $build]/dunrail_divider
cd $root
quit -noprompt
