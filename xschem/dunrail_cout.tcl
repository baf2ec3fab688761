port VOUT inout
port VSS inout

section "output capacitor"
for {set index 1} {$index <= 55} {incr index} {
    device C$index cap_mim_m3_1 {c0 VOUT c1 VSS} {W 30 L 30} "1.82 pF unit, 55 of them make 100 pF at tt"
}
