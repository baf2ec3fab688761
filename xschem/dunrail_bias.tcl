port VIN inout
port VSS inout
port EN in
port MODE in
port ITAIL out
port ICG out
port IREP out
port IBLEED out
port ENB out
port FAST out
port FASTB out

# Ratioed devices are repeated nf=1 units. Plain ngspice bins the kit's models on total width, so fingers
# of one wide device do not carry the same current as single units there; the units hold in every mode.
set nunit {W 4 L 2 nf 1}    ;# 0.5 uA at tt
set punit {W 1 L 2 nf 1}    ;# 0.5 uA at tt, L 2 for output resistance
set refunit {W 2 L 4 nf 1}  ;# 0.5 uA at tt; 8 um2, because the spread of IREP over seeds moves A

proc inverter {name in out} {
    device MP$name pfet_01v8_lvt [list D $out G $in S VIN B VIN] {W 2 L 1 nf 1} "L 1 cuts lvt leakage at ff, 85 C"
    device MN$name nfet_01v8 [list D $out G $in S VSS B VSS] {W 1 L 0.15 nf 1} "sharp edge into a few gates"
}

section "enable and mode decoding"
inverter ENB EN ENB
inverter ENI ENB eni
inverter MB MODE modeb
inverter MI modeb modei

section "beta multiplier"
units MR1_ 2 nfet_01v8 {D ng G ng S VSS B VSS} $nunit "1 uA in two units, moderate inversion"
units MR2_ 8 nfet_01v8 {D vp G ng S nr B VSS} $nunit "four times MR1"
units MR3_ 2 pfet_01v8_lvt {D vp G vp S VIN B VIN} $refunit "two 0.5 uA units"
units MR4_ 2 pfet_01v8_lvt {D ng G vp S VIN B VIN} $refunit "1:1 with MR3"
set top nr
for {set i 1} {$i <= 4} {incr i} {
    set bottom [expr {$i < 4 ? "nr$i" : "VSS"}]
    device RR$i res_high_po [list P $top M $bottom B VSS] {W 0.5 L 22} "four units set 1 uA at tt"
    set top $bottom
}

# ng takes supply ripple through the gates of the start-up pull-ups, and above about 100 kHz its 1 uA diode
# cannot hold it, so every bias current swung with VIN. The ICG swing reaches X through M11 later than it
# leaves A through M10, and Cc integrates the difference into VOUT. More capacitance on ng slows the start
# at ss and -40 C (10 units took 36 us), so vb, whose ripple sets the mirrors' Vsg, is held to VIN instead.
section "reference line bypass"
units CNG_ 2 nfet_01v8 {D VSS G ng S VSS B VSS} {W 20 L 20 nf 1} "6.8 pF to VSS, so ng follows VIN by under 3 % at 1 MHz"
units CVB_ 3 pfet_01v8_lvt {D VIN G vb S VIN B VIN} {W 20 L 20 nf 1} "holds the output mirrors' Vsg, so rejection at 1 MHz clears 15 dB"

section "start-up"
device MS1 pfet_01v8_lvt {D kick1 G ENB S VIN B VIN} {W 0.42 L 1 nf 1} "pull-up off while disabled"
device MS2 pfet_01v8_lvt {D kick2 G ng S kick1 B VIN} {W 0.42 L 20 nf 1} "weak pull-up, gated by ng to cut it once running"
device MS3 pfet_01v8_lvt {D kick3 G ng S kick2 B VIN} {W 0.42 L 20 nf 1} "weak pull-up, second of three"
device MS4 pfet_01v8_lvt {D kick G ng S kick3 B VIN} {W 0.42 L 20 nf 1} "weak pull-up, third of three"
units MS5_ 2 nfet_01v8 {D kick G ng S VSS B VSS} $nunit "as MR1, holds kick low once running"
device MS6 nfet_01v8 {D vp G kick S ng B VSS} {W 1 L 0.5 nf 1} "pulls vp toward ng from the zero state"
device MS7 nfet_01v8 {D kick G ENB S VSS B VSS} {W 0.42 L 0.15 nf 1} "kick off while disabled"

section "disable"
device MD1 pfet_01v8_lvt {D vp G eni S VIN B VIN} {W 1 L 1 nf 1} "no reference current while disabled"
device MD2 nfet_01v8 {D ng G ENB S VSS B VSS} {W 1 L 0.15 nf 1} "no reference current while disabled"
device MD3 pfet_01v8_lvt {D vb G eni S VIN B VIN} {W 1 L 1 nf 1} "output gate line off while disabled"

section "output gate line"
units MG1_ 4 nfet_01v8 {D vb G ng S VSS B VSS} $nunit "2 uA, twice MR1"
units MG2_ 4 pfet_01v8_lvt {D vb G vb S VIN B VIN} $punit "four 0.5 uA units"
device MG3 pfet_01v8_lvt {D vf G FASTB S vb B VIN} {W 2 L 1 nf 1} "joins the fast line in fast mode"
# vf leaves vb slowly when fast mode ends: MG5 feeds MG4 about 40 nA into CVF, so the fast currents decay
# over several microseconds and the p11 line keeps up with ICG down to the low-power end.
device MG4 pfet_01v8_lvt {D vf G FAST S mg5 B VIN} {W 0.42 L 20 nf 1} "switch, weak so it barely fights MG3 during the edges"
device MG5 pfet_01v8_lvt {D mg5 G vp S VIN B VIN} {W 0.42 L 16 nf 1} "starved pull-up of vf, as MF1"
device CVF pfet_01v8_lvt {D VIN G vf S VIN B VIN} {W 20 L 20 nf 1} "about 3.4 pF on vf while the fast currents flow; to VIN, so vf follows VIN at power-up"

section "output mirrors"
units MO1_ 4 pfet_01v8_lvt {D ITAIL G vb S VIN B VIN} $punit "2 uA base"
units MO2_ 13 pfet_01v8_lvt {D ITAIL G vf S VIN B VIN} $punit "6.5 uA more in fast mode; an 8 uA tail keeps the light-load margin at ff hot"
units MO3_ 15 pfet_01v8_lvt {D ICG G vb S VIN B VIN} $punit "7.5 uA base, 1:4 to M10 and M11; 30 uA of common-gate current holds the local loop at 1 mA"
units MO4_ 52 pfet_01v8_lvt {D ICG G vf S VIN B VIN} $punit "26 uA more in fast mode, for the local loop at 10 mA"
units MO5_ 19 pfet_01v8_lvt {D IBLEED G vf S VIN B VIN} $punit "9.5 uA in fast mode only, about 120 uA of bleed"
units MO6_ 5 pfet_01v8_lvt {D IREP G vp S VIN B VIN} $refunit "2.5 uA into the VCN replica in both modes"

# The starved pull-ups hang on vp, not vb. On vb they lose their current whenever MG3 and MG4
# conduct together, and at power-up FASTB could then stay low for good.
section "slow fast"
device MF1 pfet_01v8_lvt {D f1 G vp S VIN B VIN} {W 0.42 L 16 nf 1} "about 25 nA into the slow edge"
device MF2 pfet_01v8_lvt {D FAST G modeb S f1 B VIN} {W 1 L 1 nf 1} "switch, L 1 for low leakage when hot"
device MF3 nfet_01v8 {D FAST G modeb S f2 B VSS} {W 1 L 0.15 nf 1} "switch"
device MF4 nfet_01v8 {D f2 G ng S VSS B VSS} {W 0.42 L 8 nf 1} "about 15 nA into the slow edge"
device MF5 nfet_01v8 {D VSS G FAST S VSS B VSS} {W 8 L 20 nf 1} "1.4 pF of MOS capacitance, with MF6 even over the swing"
device MF6 pfet_01v8_lvt {D VIN G FAST S VIN B VIN} {W 8 L 20 nf 1} "evens out the NMOS capacitance over the swing"

section "slow fastb"
device MF11 pfet_01v8_lvt {D f11 G vp S VIN B VIN} {W 0.42 L 16 nf 1} "about 25 nA into the slow edge"
device MF12 pfet_01v8_lvt {D FASTB G modei S f11 B VIN} {W 1 L 1 nf 1} "switch, L 1 for low leakage when hot"
device MF13 nfet_01v8 {D FASTB G modei S f12 B VSS} {W 1 L 0.15 nf 1} "switch"
device MF14 nfet_01v8 {D f12 G ng S VSS B VSS} {W 0.42 L 4 nf 1} "about 30 nA into the slow edge; at L 5 the drawn core started in 20.8 us at ss, -40 C"
device MF15 nfet_01v8 {D VSS G FASTB S VSS B VSS} {W 16 L 20 nf 1} "2.7 pF of MOS capacitance, with MF16 even over the swing, so fast mode ends slowly"
device MF16 pfet_01v8_lvt {D VIN G FASTB S VIN B VIN} {W 16 L 20 nf 1} "evens out the NMOS capacitance over the swing"

# While disabled, and while the reference has not started (kick high), FAST and FASTB take the level of
# MODE at once. The bias then starts in the selected mode, and only a change of MODE while running goes
# through the slow edges.
section "mode preset"
device MK1 pfet_01v8_lvt {D kickb G kick S VIN B VIN} {W 1 L 1 nf 1} "L 1 for low leakage when hot"
device MK2 nfet_01v8 {D kickb G kick S VSS B VSS} {W 1 L 0.15 nf 1}
device MF7 nfet_01v8 {D fd1 G ENB S VSS B VSS} {W 1 L 0.5 nf 1} "FAST low while disabled in low-power mode"
device MF8 nfet_01v8 {D fd1 G kick S VSS B VSS} {W 1 L 0.5 nf 1} "or while the reference starts"
device MF9 nfet_01v8 {D FAST G modeb S fd1 B VSS} {W 1 L 0.5 nf 1} "L 0.5, so two off devices leak far less than the starved pull-up when hot"
device MF10 pfet_01v8_lvt {D fu1 G eni S VIN B VIN} {W 1 L 1 nf 1} "FAST high while disabled in fast mode"
device MF18 pfet_01v8_lvt {D fu1 G kickb S VIN B VIN} {W 1 L 1 nf 1} "or while the reference starts"
device MF19 pfet_01v8_lvt {D FAST G modeb S fu1 B VIN} {W 1 L 1 nf 1} "L 1 for low leakage when hot"
device MF17 pfet_01v8_lvt {D fu11 G eni S VIN B VIN} {W 1 L 1 nf 1} "FASTB high while disabled in low-power mode"
device MF20 pfet_01v8_lvt {D fu11 G kickb S VIN B VIN} {W 1 L 1 nf 1} "or while the reference starts"
device MF21 pfet_01v8_lvt {D FASTB G modei S fu11 B VIN} {W 1 L 1 nf 1} "L 1 for low leakage when hot"
device MF22 nfet_01v8 {D fd11 G ENB S VSS B VSS} {W 1 L 0.5 nf 1} "FASTB low while disabled in fast mode"
device MF23 nfet_01v8 {D fd11 G kick S VSS B VSS} {W 1 L 0.5 nf 1} "or while the reference starts"
device MF24 nfet_01v8 {D FASTB G modei S fd11 B VSS} {W 1 L 0.5 nf 1} "L 0.5 for low leakage when hot"
