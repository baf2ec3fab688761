port VOUT inout
port FB out
port VSS inout

section "dummies"
device RD1 res_high_po {P VSS M VSS B VSS} {W 2 L 91} "end dummy"

section "divider"
device R1 res_high_po {P VOUT M trim B VSS} {W 2 L 91} "15 kOhm unit, 182 um2 for a 3 sigma error near 2 mV at VOUT"
# FB is 0.7449 of VOUT, not 0.75: the output sits 0.7 % high with no load, so the load error, which only
# pulls VOUT down, and the line error centre on 1.2 V. A fixed design offset, not a trim.
device RT res_high_po {P trim M FB B VSS} {W 5.73 L 6} "about 2.8 % of a unit, wide and short so its mismatch is small"
set node FB
foreach index {2 3 4} {
    set next [expr {$index == 4 ? "VSS" : "tap$index"}]
    device R$index res_high_po [list P $node M $next B VSS] {W 2 L 91} "15 kOhm unit, same as R1"
    set node $next
}

section "dummies"
device RD2 res_high_po {P VSS M VSS B VSS} {W 2 L 91} "end dummy"
