package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] scratch.tcl]

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts route_caps.tcl]
source $script

# STAND-IN EXTRACTIONS
# Each leaf holds 10 fF on every port, the macro 10 fF more on each route than its leaves together.
proc write_extractions {folder {macro_extra {}}} {
    file mkdir $folder
    set leaves {dunrail_core {X FB VOUT IBLEED ENB} dunrail_pass {X VOUT IBLEED ENB}
                dunrail_divider {VOUT FB} dunrail_cout {VOUT}}
    foreach {leaf ports} $leaves {
        set text ".subckt $leaf [join $ports]\n"
        set index 0
        foreach port $ports {append text "Cw[incr index] $port VSS 1e-14\n"}
        append text ".ends\n"
        set channel [open [file join $folder $leaf.spice] w]
        puts -nonewline $channel $text
        close $channel
    }
    set text ".subckt dunrail VIN VSS VOUT REF EN MODE\n"
    append text "X0 VOUT VSS sky130_fd_pr__cap_mim_m3_1 l=30 w=30\n"
    append text "Cw0 x VSS 20f\nCw1 x VOUT 1.0e-14\nCw2 fb VSS 3e-14\nCw3 VOUT VSS 0.04p\nCw4 VOUT VIN 30f\n"
    append text "Cw5 ibleed VSS 3e-14\nCw6 enb VSS 3e-14\n$macro_extra.ends\n"
    set channel [open [file join $folder dunrail.spice] w]
    puts -nonewline $channel $text
    close $channel
    return $folder
}

proc run {folder} {
    set status [catch {exec [info nameofexecutable] $::script $folder 2>@1} output]
    regsub {\nchild process exited abnormally$} $output "" output
    list $status $output
}

# TESTS
test route_caps-1 {coupling counts on both nets, and scale suffixes are read} -body {
    set totals [route_caps::net_totals [file join [write_extractions [temporaryDirectory]/a] dunrail.spice]]
    lmap net {x VOUT VIN} {format %.1f [expr {[dict get $totals $net] * 1e15}]}
} -result {30.0 80.0 30.0}

test route_caps-2 {each route is the macro's total less its leaves'} -body {
    lmap route [route_caps::routes [write_extractions [temporaryDirectory]/b]] {
        lassign $route name node - - difference
        list $name $node [format %.1f $difference]
    }
} -result {{x XF 10.0} {fb FBF 10.0} {vout VOUT 40.0} {ibleed ibleed 10.0} {enb enb 10.0}}

test route_caps-3 {the capacitor lines for the wrapper} -body {
    lassign [run [write_extractions [temporaryDirectory]/c]] status output
    list $status [lmap line [split $output \n] {expr {[string match croute_* $line] ? $line : [continue]}}]
} -result {0 {{croute_x XF VSS 10.0f} {croute_fb FBF VSS 10.0f} {croute_vout VOUT VSS 40.0f} {croute_ibleed ibleed VSS 10.0f} {croute_enb enb VSS 10.0f}}}

test route_caps-4 {a missing leaf extraction fails} -body {
    set folder [write_extractions [temporaryDirectory]/d]
    file delete [file join $folder dunrail_divider.spice]
    run $folder
} -match glob -result {1 {route_caps.tcl: */dunrail_divider.spice is missing}}

test route_caps-5 {a net that the macro lacks fails} -body {
    set folder [write_extractions [temporaryDirectory]/e]
    set channel [open [file join $folder dunrail.spice]]
    set text [string map {"Cw6 enb" "Cw6 xloop_enb"} [read $channel]]
    close $channel
    set channel [open [file join $folder dunrail.spice] w]
    puts -nonewline $channel $text
    close $channel
    run $folder
} -match glob -result {1 {route_caps.tcl: */dunrail.spice has no capacitance on net enb}}

test route_caps-6 {a route that holds less than its leaves fails} -body {
    set folder [write_extractions [temporaryDirectory]/f]
    set channel [open [file join $folder dunrail.spice]]
    set text [string map {"Cw2 fb VSS 3e-14" "Cw2 fb VSS 1e-14"} [read $channel]]
    close $channel
    set channel [open [file join $folder dunrail.spice] w]
    puts -nonewline $channel $text
    close $channel
    run $folder
} -result {1 {route_caps.tcl: net fb holds less in the macro (10.0 fF) than in its leaves}}

file delete -force $scratch
cleanupTests
