# Run in Magic from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/dunrail_cout.tcl

# ARRAY
# C1 to C55 of the schematic in 7 rows of 8, the last place of the top row left empty. The cell lies over
# the core's device rows in the macro, so it draws nothing below metal3.
set units 55
set columns 8
set rows 7
set unit_params {w 30 l 30 wmax 30 lmax 30}

# SPACINGS (um)
# A column's VOUT strap ends 1.36 um from the VSS via3 strip of its own unit and 0.74 um from the next
# column's.
set column_pitch 32.5
set row_pitch 31.0
set strap_width 4.0      ;# VSS on metal4 at the left edge
set bar_height 5.0       ;# VOUT on metal5 at the bottom edge
set array_x 5.0
set array_y 6.0

# BUILD
set root [pwd]
source layout/draw.tcl
set build [file normalize build/layout/dunrail_cout]
file mkdir $build
drc off
units microns
load dunrail_cout
units microns

# UNITS
# Each unit's top plate leaves on metal4 and its bottom plate is joined to the others on metal3.
set plates {}
set cell_right 0
set cell_top 0
for {set index 0} {$index < $units} {incr index} {
    set column [expr {$index % $columns}]
    set row [expr {$index / $columns}]
    set x [expr {$array_x + $column * $column_pitch}]
    set y [expr {$array_y + $row * $row_pitch}]
    lassign [place C[expr {$index + 1}] cap_mim_m3_1 $unit_params $x $y] right top contacts
    dict lappend plates $column [lsearch -inline -index 0 $contacts mimcapcontact]
    set cell_right [expr {max($cell_right, $right)}]
    set cell_top [expr {max($cell_top, $top)}]
}

# VSS
# One metal3 sheet under the array, brought up to a metal4 strap on the left edge. The sheet stops at the
# array, so that the VOUT bar and the ends of the straps below it add no capacitance to VSS.
rect metal3 0 $array_y $cell_right $cell_top
set half [expr {$strap_width / 2}]
rect metal4 0 0 $strap_width $cell_top
for {set y [expr {$array_y + 1.0}]} {$y < $cell_top - 0.5} {set y [expr {$y + 1.5}]} {
    foreach x [list [expr {$half - 0.8}] [expr {$half + 0.8}]] {via via3 $x $y}
}

# VOUT
# One metal4 strap over each column of top plates, down to a metal5 bar along the bottom edge
set via_y [expr {$bar_height / 2}]
dict for {column list} $plates {
    set x1 [tcl::mathfunc::min {*}[lmap plate $list {lindex $plate 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap plate $list {lindex $plate 3}]]
    set y2 [tcl::mathfunc::max {*}[lmap plate $list {lindex $plate 4}]]
    rect metal4 $x1 0.5 $x2 $y2
    for {set x [expr {$x1 + 2.0}]} {$x < $x2 - 1.5} {set x [expr {$x + 3.0}]} {via via4 $x $via_y}
}
rect metal5 0 0 $cell_right $bar_height

# PORTS
box 0 [on_grid [expr {$cell_top / 2 - 1.0}]] [on_grid $strap_width] [on_grid [expr {$cell_top / 2 + 1.0}]]
label VSS w metal4
port make
box 0 0 1.0 [on_grid $bar_height]
label VOUT w metal5
port make

# OUTPUT
select top cell
puts "dunrail_cout: [box values]"
cd $build
save dunrail_cout
gds write [file dirname $build]/dunrail_cout
cd $root
quit -noprompt
