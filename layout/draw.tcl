# Drawing primitives shared by the layout scripts. Each script sets build to its own folder of
# generated device cells before it places anything.

# SHAPES
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    paint $layer
}

# The metal1 pad of a via is only 0.26 um wide, so that it clears the next wire at the 0.44 um
# finger pitch of the short devices.
proc via {type x y} {
    lassign [dict get {via1 {metal1 metal2 0.26 0.2} via2 {metal2 metal3 0.28 0.2} via3 {metal3 metal4 0.32 0.2}
                       via4 {metal4 metal5 1.18 0.71}} $type] lower upper size pad
    set lower_pad [expr {$lower eq "metal1" ? 0.13 : ($type eq "via4" ? 0.6 : 0.2)}]
    rect $lower [expr {$x - $lower_pad}] [expr {$y - ($type eq "via4" ? 0.6 : 0.2)}] [expr {$x + $lower_pad}] [expr {$y + ($type eq "via4" ? 0.6 : 0.2)}]
    rect $upper [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# GENERATED DEVICES
# A generated cell's shapes are read back from the .mag that Magic writes for it once. Its checkpaint
# reaches beyond its paint and is left out of its bounds.
proc shapes_of {cell} {
    global build
    if {![file exists $build/$cell.mag]} {
        set here [pwd]
        cd $build
        writeall force $cell
        cd $here
    }
    set file [open $build/$cell.mag]
    set shapes [dict create]
    foreach line [split [read $file] \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2] && $layer ne "checkpaint"} {
            dict lappend shapes $layer [lmap v [list $x1 $y1 $x2 $y2] {expr {$v * 0.005}}]
        }
    }
    close $file
    return $shapes
}

# Box of a placed device and its shapes on LAYERS in the parent's coordinates, as {layer x1 y1 x2 y2}
proc placed_shapes {name layers} {
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    set shapes [shapes_of [instance list celldef $name]]
    select clear
    set left 1e9; set bottom 1e9
    dict for {layer list} $shapes {
        foreach r $list {set left [expr {min($left, [lindex $r 0])}]; set bottom [expr {min($bottom, [lindex $r 1])}]}
    }
    set found {}
    foreach layer $layers {
        if {![dict exists $shapes $layer]} continue
        foreach r [dict get $shapes $layer] {
            lassign $r x1 y1 x2 y2
            lappend found [list $layer [expr {$x1 - $left + $bx1}] [expr {$y1 - $bottom + $by1}] \
                                       [expr {$x2 - $left + $bx1}] [expr {$y2 - $bottom + $by1}]]
        }
    }
    return [list [list $bx1 $by1 $bx2 $by2] $found]
}

# Places a generated device with its lower left corner at x y. Returns its right edge, its top and
# its contacts in place, sorted from left to right.
proc place {name kind params x y} {
    box [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$params
    lassign [placed_shapes $name {viali mimcapcontact via3}] placed contacts
    lassign $placed - - bx2 by2
    return [list $bx2 $by2 [lsort -real -index 1 $contacts]]
}

# GUARD RINGS
# The four sides of a ring of WIDTH: bottom, top, left, right
proc ring_sides {x1 y1 x2 y2 width} {
    list $x1 $y1 $x2 [expr {$y1 + $width}] \
         $x1 [expr {$y2 - $width}] $x2 $y2 \
         $x1 $y1 [expr {$x1 + $width}] $y2 \
         [expr {$x2 - $width}] $y1 $x2 $y2
}

# A tap ring with its contacts and local interconnect on every side
proc tap_ring {tap contact x1 y1 x2 y2 width} {
    set inset [expr {($width - 0.17) / 2}]
    foreach {a b c d} [ring_sides $x1 $y1 $x2 $y2 $width] {
        rect $tap $a $b $c $d
        rect $contact [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
        rect locali [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$c - 0.1}] [expr {$d - 0.1}]
    }
}
