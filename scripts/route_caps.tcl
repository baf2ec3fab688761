#!/usr/bin/env tclsh

namespace eval route_caps {
    # Route, its node in dunrail_open, its net in the macro's extraction, and the leaf ports on it
    variable routes {
        x      XF     x       {dunrail_core X dunrail_pass X}
        fb     FBF    fb      {dunrail_core FB dunrail_divider FB}
        vout   VOUT   VOUT    {dunrail_core VOUT dunrail_pass VOUT dunrail_divider VOUT dunrail_cout VOUT}
        ibleed ibleed ibleed  {dunrail_core IBLEED dunrail_pass IBLEED}
        enb    enb    enb     {dunrail_core ENB dunrail_pass ENB}
    }
}

# Total wiring capacitance of every net of an extracted netlist, coupling included, in farads
proc route_caps::net_totals {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set totals [dict create]
    foreach line [split $text \n] {
        if {![regexp -nocase {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b value]} continue
        set farads [value $value]
        foreach net [lsort -unique [list $a $b]] {
            set sum [expr {[dict exists $totals $net] ? [dict get $totals $net] : 0.0}]
            dict set totals $net [expr {$sum + $farads}]
        }
    }
    return $totals
}

# A SPICE number with an optional scale suffix
proc route_caps::value {text} {
    if {![regexp -nocase {^([-+0-9.eE]+?)(meg|[fpnumk])?f?$} $text -> number suffix]} {
        error "$text is not a capacitance"
    }
    set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6} [string tolower $suffix]]
    return [expr {$number * $scale}]
}

proc route_caps::net_total {totals net path} {
    if {![dict exists $totals $net]} {
        error "$path has no capacitance on net $net"
    }
    return [dict get $totals $net]
}

# The capacitors of the routes between the leaves for dunrail_open: the macro's flat extraction less
# what each leaf's own extraction holds on the same net.
# One line for each route: name, node, macro total, leaves' total and the difference, in fF
proc route_caps::routes {folder} {
    variable routes
    set macro_path [file join $folder dunrail.spice]
    set macro [net_totals $macro_path]
    set leaves [dict create]
    set result {}
    foreach {name node net ports} $routes {
        set whole [net_total $macro $net $macro_path]
        set own 0.0
        foreach {leaf port} $ports {
            set path [file join $folder $leaf.spice]
            if {![dict exists $leaves $leaf]} {dict set leaves $leaf [net_totals $path]}
            set own [expr {$own + [net_total [dict get $leaves $leaf] $port $path]}]
        }
        if {$whole < $own} {
            error "net $net holds less in the macro ([format %.1f [expr {$whole * 1e15}]] fF) than in its leaves"
        }
        lappend result [list $name $node [expr {$whole * 1e15}] [expr {$own * 1e15}] [expr {($whole - $own) * 1e15}]]
    }
    return $result
}

proc route_caps::main {arguments} {
    if {[llength $arguments] > 1} {error "usage: tclsh scripts/route_caps.tcl \[FOLDER\]"}
    set folder [expr {[llength $arguments] ? [lindex $arguments 0] : "build/extracted"}]
    set routes [routes $folder]
    foreach route $routes {
        lassign $route name - whole own
        puts [format "* %s: %.1f fF in the macro's extraction, %.1f fF in the leaves' own" $name $whole $own]
    }
    foreach route $routes {
        lassign $route name node - - difference
        puts [format "croute_%s %s VSS %.1ff" $name $node $difference]
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[catch {route_caps::main $argv} message]} {
        puts stderr "route_caps.tcl: $message"
        exit 1
    }
}
