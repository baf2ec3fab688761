# Every mirror is built from identical units, repeated where matching counts. Plain ngspice bins the kit's
# models on total width, so a wider device of the same length mirrors about 3 % off there; the kit's own
# mode (ngbehavior=hsa) bins per finger. Nothing here switches: the mode scales only the bias currents,
# so M10 and M11 keep their ratio to the one ICG reference through the mode edge.

port VIN inout
port VSS inout
port REF in
port FB in
port X out
port A inout
port VOUT inout
port ITAIL in
port ICG in
port VCN in

# UNIT SIZES
set tail_unit {W 4 L 4 nf 1}
set load_unit {W 2 L 2 nf 1}
set sink_unit {W 1 L 2 nf 1}
set cg_unit {W 2 L 0.5 nf 1}
set icg_unit {W 30 L 8 nf 2}
set source_unit {W 30 L 12 nf 2}

section "tail"
device MT nfet_01v8 {D ITAIL G ITAIL S VSS B VSS} [concat $tail_unit mult 6] "ITAIL diode, 2 to 8 uA"
device M0 nfet_01v8 {D tail G ITAIL S VSS B VSS} [concat $tail_unit mult 6] "1:1 with MT"

section "input pair"
device M1 nfet_01v8_lvt {D d1 G REF S tail B VSS} {W 40 L 1 nf 4} "gm/Id 26 at 1 uA and 23 at 6 uA"
device M2 nfet_01v8_lvt {D d2 G FB S tail B VSS} {W 40 L 1 nf 4} "matched to M1"

section "loads and mirrors"
units M3_ 6 pfet_01v8_lvt {D d1 G d1 S VIN B VIN} $load_unit "1 to 4 uA; L 2, because at L 1 M5 ran 40 % above M3 at 1.98 V and 85 C"
units M5_ 6 pfet_01v8_lvt {D n7 G d1 S VIN B VIN} $load_unit "1:1 copy of M1 towards M7"
units M4_ 6 pfet_01v8_lvt {D d2 G d2 S VIN B VIN} $load_unit "1 to 4 uA"
units M6_ 6 pfet_01v8_lvt {D X G d2 S VIN B VIN} $load_unit "Vdsat 0.17 V in fast mode at tt, for X near VIN at ff hot"

section "sink at A"
device M9C nfet_01v8 {D n7 G VCN S a7 B VSS} [concat $cg_unit mult 2] "M9 at its density, holds a7 at A"
units M7_ 6 nfet_01v8 {D a7 G n7 S VSS B VSS} $sink_unit "1 to 4 uA"
units M8_ 6 nfet_01v8 {D A G n7 S VSS B VSS} $sink_unit "1:1 with M7"

section "common-gate device"
device M9 nfet_01v8 {D X G VCN S A B VSS} [concat $cg_unit mult 42] "30 to 135 uA, short for fT"
device CVCN nfet_01v8 {D VSS G VCN S VSS B VSS} {W 20 L 20 nf 1} "3.4 pF, so VCN follows A through Cgs9 by only 6 % at the local loop crossover"

section "extra current through M9"
device M9C2 nfet_01v8 {D ICG G VCN S a10 B VSS} [concat $cg_unit mult 10] "M9 at its density"
units M10D_ 4 nfet_01v8 {D a10 G ICG S VSS B VSS} $icg_unit "ICG diode, 7.5 to 34 uA; 960 um2 against the M10 and M12 errors"
# M10 takes ICG through RD10 and its own gate capacitance, so a change of ICG (supply ripple, the mode ramp)
# reaches A about as late as it reaches X through M12, the p11 diode and M11.
device RD10 res_high_po {P ICG M icg10 B VSS} {W 0.5 L 22} "14 kOhm into the 33 pF of M10, near the p11 line's 0.4 us in fast mode"
units M10_ 16 nfet_01v8 {D A G icg10 S VSS B VSS} $icg_unit "30 to 135 uA, Vdsat 0.13 V in fast mode at tt"
device M9C3 nfet_01v8 {D p11 G VCN S a12 B VSS} [concat $cg_unit mult 10] "holds M12 at A's level, else M11 runs 3 % high"
units M12_ 4 nfet_01v8 {D a12 G ICG S VSS B VSS} $icg_unit "7.5 to 34 uA into the M11 diode"
units M11D_ 6 pfet_01v8_lvt {D p11 G p11 S VIN B VIN} $source_unit "7.5 to 34 uA; L 12 puts the family in strong inversion, which halved its error at ss, -40 C"
units M11_ 24 pfet_01v8_lvt {D X G p11 S VIN B VIN} $source_unit "30 to 135 uA; W/L 2.5 keeps Vdsat under X's headroom at ff hot, L 12 for the stage's gain"

section "vcn replica"
# VCN takes a constant current from the bias, so A sits near 0.31 V in low-power mode and about 60 mV
# lower in fast mode, where M9 runs 4.5 times denser. The resistor drop is PTAT, as the sinks' Vdsat is.
device M9R nfet_01v8 {D VCN G VCN S ar B VSS} [concat $cg_unit mult 5] "M9 at its low-power density"
set top ar
for {set i 1} {$i <= 10} {incr i} {
    set bottom [expr {$i < 10 ? "ar$i" : "VSS"}]
    device RR$i res_high_po [list P $top M $bottom B VSS] {W 0.5 L 22} [expr {$i == 1 ? "ten bias resistor units, 0.32 V at 2.1 uA, so A clears Vdsat of M8 and M10 by 50 mV on every seed at ss, -40 C" : ""}]
    set top $bottom
}

section "compensation"
device CC cap_mim_m3_1 {c0 A c1 VOUT} {W 37 L 37} "2.8 pF, set between the margins at full and at light load; c1, the bottom plate, on VOUT so that its parasitic loads VOUT, not A"
