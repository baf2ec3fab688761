port VOUT inout
port FB out
port VSS inout

section "dummies"
device RD1 res_high_po {P VSS M VSS B VSS} {W 2 L 91} "end dummy"

section "divider"
device R1 res_high_po {P VOUT M FB B VSS} {W 2 L 91} "15 kOhm unit, 182 um2 for a 3 sigma error near 2 mV at VOUT"
set node FB
foreach index {2 3 4} {
    set next [expr {$index == 4 ? "VSS" : "tap$index"}]
    device R$index res_high_po [list P $node M $next B VSS] {W 2 L 91} "15 kOhm unit, same as R1"
    set node $next
}

section "dummies"
device RD2 res_high_po {P VSS M VSS B VSS} {W 2 L 91} "end dummy"
