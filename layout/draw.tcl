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

# Places a generated device with its lower left corner at x y. Returns its right edge, its top and
# its contacts in place, sorted from left to right.
proc place {name kind params x y} {
    box [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    magic::gencell sky130::sky130_fd_pr__$kind $name {*}$params
    select cell $name
    lassign [box values] bx1 by1 bx2 by2
    set shapes [shapes_of [instance list celldef $name]]
    select clear
    set left 1e9; set bottom 1e9
    dict for {layer list} $shapes {
        foreach r $list {set left [expr {min($left, [lindex $r 0])}]; set bottom [expr {min($bottom, [lindex $r 1])}]}
    }
    set contacts {}
    foreach layer {viali mimcapcontact via3} {
        if {![dict exists $shapes $layer]} continue
        foreach r [dict get $shapes $layer] {
            lassign $r x1 y1 x2 y2
            lappend contacts [list $layer [expr {$x1 - $left + $bx1}] [expr {$y1 - $bottom + $by1}] \
                                          [expr {$x2 - $left + $bx1}] [expr {$y2 - $bottom + $by1}]]
        }
    }
    return [list $bx2 $by2 [lsort -real -index 1 $contacts]]
}
