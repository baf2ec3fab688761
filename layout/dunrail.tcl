# Run in Magic from the project's root, after the leaves:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dunrail.tcl

set root [pwd]
source layout/draw.tcl
set build [file normalize build/layout/dunrail]
file mkdir $build
drc off
units microns

foreach leaf {dunrail_core dunrail_pass dunrail_divider dunrail_cout} {
    gds read build/layout/$leaf.gds
}
load dunrail
units microns

# PLACEMENT
# Places a leaf with its origin at x y, upside down with flip v. Returns its port labels as
# {name {layer x1 y1 x2 y2}} in the macro's coordinates.
proc put {cell x y {flip ""}} {
    global build
    box 0 0 0 0
    getcell $cell {*}$flip child 0 0 parent [on_grid $x] [on_grid $y]
    shapes_of $cell
    set file [open $build/$cell.mag]
    set ports [dict create]
    foreach line [split [read $file] \n] {
        if {![regexp {^[rf]label (\S+) \S+ (\S+) (\S+) (\S+) (\S+) \S+ (\S+)$} $line -> layer x1 y1 x2 y2 name]} continue
        lassign [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * 0.005}}] x1 y1 x2 y2
        if {$flip eq "v"} {lassign [list [expr {-$y2}] [expr {-$y1}]] y1 y2}
        dict set ports $name [list $layer [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    close $file
    return $ports
}

proc terminal {ports name {part ""}} {
    set shape [dict get $ports $name]
    if {$part eq ""} {return $shape}
    lassign $shape - x1 y1 x2 y2
    return [dict get [dict create x1 $x1 y1 $y1 x2 $x2 y2 $y2 y [expr {($y1 + $y2) / 2}]] $part]
}

# The core keeps its own coordinates. Its ports are metal3 spines behind its inner spines, which end at
# x = -43.1, and over its rows it has metal3 and metal4 only in the Cc corner.
set core [put dunrail_core 0 0]
set core_top 415.07
set cc_corner {1.2 22.4 40.1 71.1}

# The pass cell and the divider stand in one column left of the core, right edges aligned. The pass
# cell takes the top of the column; the divider sits where its FB port meets the core's FB stub.
set column_right -47.0
set pass_width 44.4
set pass_height 93.245     ;# its n-well reaches 0.125 past its metal
set divider_width 43.9
set divider_fb 34.2
set pass [put dunrail_pass [expr {$column_right - $pass_width}] [expr {$core_top - $pass_height}]]
set divider [put dunrail_divider [expr {$column_right - $divider_width}] \
                 [expr {[terminal $core FB y] - $divider_fb}]]

# The output capacitor is placed upside down, so that its VOUT bar along the top meets the pass cell's
# VOUT band on one metal5 strap.
set cout_x 2.5
set cout_height 222.4
set cout_top [expr {[terminal $pass VOUT y] + 2.5}]
put dunrail_cout $cout_x $cout_top v
set cout_bottom [expr {$cout_top - $cout_height}]
set cout_right [expr {$cout_x + 264.36}]

# Nothing of the capacitor may land on the core's metal3 or via2
lassign $cc_corner x1 y1 x2 y2
if {$cout_x < $x2 && $cout_bottom < $y2} {error "dunrail_cout overlaps the core's Cc corner"}
dict for {layer list} [shapes_of dunrail_core] {
    if {$layer ni {metal3 via2}} continue
    foreach r $list {
        lassign $r x1 y1 x2 y2
        if {$x2 > $cout_x && $x1 < $cout_right && $y2 > $cout_bottom && $y1 < $cout_top} {
            error "dunrail_cout lands on the core's $layer at $r"
        }
    }
}

set left [expr {$column_right - $pass_width - 1.0}]
set bottom 0.0

# SUPPLIES
# The load current runs from the pass cell's VIN band to its VOUT band and on to the capacitor, all on
# metal5 or metal4 without a via on the way, at no more than 1 mA per um of width for 10 mA.
lassign [terminal $pass VOUT] - - vout_low - vout_high
rect metal5 $column_right $vout_low $cout_right $vout_high

# VSS on metal4 under the pass cell, over its VSS band, to the capacitor's VSS strap
lassign [terminal $pass VSS] - - vss_low - vss_high
set vss_bottom [expr {$vss_high - 25.0}]
rect metal4 $left $vss_bottom $cout_x $vss_high

# The core's VSS spine joins the capacitor's VSS strap along their common height
lassign [terminal $core VSS] - x1 - x2 y2
rect metal4 $x1 $cout_bottom $cout_x $vss_high
rect via3 [expr {$x1 + 0.06}] [expr {$cout_bottom + 1.0}] [expr {$x2 - 0.06}] [expr {$y2 - 1.0}]

# The core's VIN spine from the pass cell's VIN band on metal5, which carries the core's current alone
lassign [terminal $pass VIN] - - vin_low - vin_high
lassign [terminal $core VIN] - x1 - x2 -
set vin_y [expr {($vin_low + $vin_high) / 2}]
rect metal5 $column_right [expr {$vin_y - 4.0}] [expr {$x2 + 0.5}] [expr {$vin_y + 4.0}]
rect metal4 $x1 [expr {$vin_y - 4.0}] $x2 [expr {$vin_y + 4.0}]
rect via3 [expr {$x1 + 0.06}] [expr {$vin_y - 3.9}] [expr {$x2 - 0.06}] [expr {$vin_y + 3.9}]
rect via4 [expr {$x1 + 0.01}] [expr {$vin_y - 3.5}] [expr {$x2 - 0.01}] [expr {$vin_y + 3.5}]

# The divider's VSS strap, up from its top edge into the VSS strap
lassign [terminal $divider VSS] - x1 - x2 y2
rect metal3 $x1 [expr {$y2 - 1.0}] $x2 [expr {$vss_bottom + 4.0}]
rect via3 [expr {$x1 + 0.06}] [expr {$vss_bottom + 0.3}] [expr {$x2 - 0.06}] [expr {$vss_bottom + 3.7}]

# VOUT of the core (Cc) and of the divider on a metal5 riser down from the VOUT strap. The divider's
# VOUT strap leaves at its bottom edge.
lassign [terminal $core VOUT] - x1 - x2
set stub_x [expr {($x1 + $x2) / 2}]
set stub_y [terminal $core VOUT y]
set riser_x [expr {$stub_x - 0.4}]
via via3 $stub_x $stub_y
via via4 $riser_x $stub_y
rect metal4 [expr {$riser_x - 0.6}] [expr {$stub_y - 0.6}] [expr {$stub_x + 0.2}] [expr {$stub_y + 0.6}]
rect metal5 [expr {$riser_x - 0.8}] [expr {$stub_y - 0.71}] [expr {$riser_x + 0.8}] $vout_high

lassign [terminal $divider VOUT] - x1 - x2 -
set divider_bottom [expr {[terminal $core FB y] - $divider_fb}]
set hop_y [expr {$divider_bottom - 3.0}]
rect metal3 $x1 [expr {$hop_y - 1.5}] $x2 [expr {$divider_bottom + 1.0}]
rect metal4 $x1 [expr {$hop_y - 1.5}] [expr {$riser_x + 0.6}] [expr {$hop_y + 1.5}]
rect via3 [expr {$x1 + 0.06}] [expr {$hop_y - 1.4}] [expr {$x2 - 0.06}] [expr {$hop_y + 1.4}]
via via4 $riser_x $hop_y

# SIGNALS
# X, IBLEED and ENB leave the pass cell's right edge on metal3 and cross the core's inner spines on
# metal4 to a via3 on their own spine. IBLEED's and ENB's spines are carried on metal3 to the height of
# their port; parallel spines cross nothing.
proc signal {ports name spine_x spine_end} {
    set y [terminal $ports $name y]
    set via_x [expr {$::column_right + 1.5}]
    rect metal3 [expr {$::column_right - 0.5}] [expr {$y - 0.3}] [expr {$via_x + 0.2}] [expr {$y + 0.3}]
    via via3 $via_x $y
    rect metal4 [expr {$via_x - 0.2}] [expr {$y - 0.3}] [expr {$spine_x + 0.2}] [expr {$y + 0.3}]
    via via3 $spine_x $y
    if {$spine_end ne ""} {
        rect metal3 [expr {$spine_x - 0.2}] [expr {min($y, $spine_end)}] [expr {$spine_x + 0.2}] [expr {max($y, $spine_end)}]
    }
}
foreach {name end} {X "" IBLEED y1 ENB y2} {
    lassign [terminal $core $name] - x1 y1 x2 y2
    signal $pass $name [expr {($x1 + $x2) / 2}] [expr {$end eq "" ? "" : [set $end]}]
}

# FB straight from the divider's metal4 port to a via3 on the core's FB stub
lassign [terminal $core FB] - x1 - x2
set y [terminal $core FB y]
set fb_x [expr {($x1 + $x2) / 2}]
rect metal4 [expr {$column_right - 0.5}] [expr {$y - 0.3}] [expr {$fb_x + 0.2}] [expr {$y + 0.3}]
via via3 $fb_x $y

# PINS
# VIN, VOUT and VSS at the left edge on the pass cell's bands and the VSS strap, REF, EN and MODE at the
# bottom edge on their spines carried down.
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    label $name c $layer
    port make
}
set pass_left [expr {$column_right - $pass_width}]
pin VIN metal5 $left $vin_low [expr {$pass_left + 2.0}] $vin_high
pin VOUT metal5 $left $vout_low [expr {$pass_left + 2.0}] $vout_high
pin VSS metal4 $left $vss_bottom [expr {$left + 2.0}] $vss_low
foreach name {REF EN MODE} {
    lassign [terminal $core $name] - x1 y1 x2
    rect metal3 $x1 $bottom $x2 [expr {$y1 + 0.3}]
    pin $name metal3 $x1 $bottom $x2 [expr {$bottom + 1.0}]
}

# OUTPUT
select top cell
puts "dunrail: [box values]"
cd $build
save dunrail
gds write [file dirname $build]/dunrail
lef write [file dirname $build]/dunrail -hide
cd $root
quit -noprompt
