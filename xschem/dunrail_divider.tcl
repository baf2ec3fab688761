port VOUT inout
port FB out
port VSS inout

section "dummies"
device RD1 res_high_po {P VSS M VSS B VSS} {W 2 L 91} "end dummy"

section "divider"
# A plain three-quarter tap: four equal units, one above FB and three below. The accuracy comes from the
# loop gain of the first stage, not from an offset in the ratio.
set node VOUT
foreach index {1 2 3 4} {
    set next [dict get {1 FB 2 tap2 3 tap3 4 VSS} $index]
    device R$index res_high_po [list P $node M $next B VSS] {W 2 L 91} [expr {$index == 1 ? "15 kOhm unit, 182 um2 for a 3 sigma error near 2 mV at VOUT" : "15 kOhm unit, same as R1"}]
    set node $next
}

section "dummies"
device RD2 res_high_po {P VSS M VSS B VSS} {W 2 L 91} "end dummy"
