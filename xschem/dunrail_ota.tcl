# Each mirror is built from identical units, because the kit's models are binned on total width and a
# wider device of the same length mirrors about 3 % off. Fast parts sit on their own gate line, switched
# to the base line by FAST (NMOS) or FASTB (PMOS) and tied off otherwise, so diode and output switch
# together and every ratio holds through the slow mode edge.

port VIN inout
port VSS inout
port REF in
port FB in
port X out
port A inout
port VOUT inout
port ITAIL in
port ICG in
port FAST in
port FASTB in

proc units {name count model pins size note} {
    for {set i 1} {$i <= $count} {incr i} {
        device ${name}_$i $model $pins $size [expr {$i == 1 ? $note : ""}]
    }
}

proc switched_nline {line fast} {
    device S${fast} nfet_01v8 [list D $fast G FAST S $line B VSS] {W 1 L 0.15 nf 1} "gate line, no DC current"
    device O${fast} nfet_01v8 [list D $fast G FASTB S VSS B VSS] {W 0.5 L 0.15 nf 1} "holds the fast part off"
}

proc switched_pline {line fast} {
    device S${fast} pfet_01v8_lvt [list D $fast G FASTB S $line B VIN] {W 1 L 0.35 nf 1} "gate line, no DC current"
    device O${fast} pfet_01v8_lvt [list D $fast G FAST S VIN B VIN] {W 0.5 L 0.35 nf 1} "holds the fast part off"
}

# UNIT SIZES
set tail_unit {W 4 L 4 nf 1}
set load_unit {W 5 L 1 nf 1}
set sink_unit {W 1 L 2 nf 1}
set cg_unit {W 2 L 0.5 nf 1}
set icg_unit {W 5 L 5 nf 1}
set source_unit {W 30 L 4 nf 2}
set triode_unit {W 1 L 3 nf 1}

section "tail"
device MT nfet_01v8 {D ITAIL G ITAIL S VSS B VSS} $tail_unit "ITAIL diode, 2 uA, Vov 0.12 V"
device MTF nfet_01v8 {D ITAIL G ntf S VSS B VSS} [concat $tail_unit mult 5] "five more units for 12 uA"
device M0 nfet_01v8 {D tail G ITAIL S VSS B VSS} $tail_unit "1:1 with MT"
device M0F nfet_01v8 {D tail G ntf S VSS B VSS} [concat $tail_unit mult 5] "1:1 with MTF"
switched_nline ITAIL ntf

section "input pair"
device M1 nfet_01v8_lvt {D d1 G REF S tail B VSS} {W 40 L 1 nf 4} "gm/Id 26 at 1 uA and 23 at 6 uA, so it is not switched"
device M2 nfet_01v8_lvt {D d2 G FB S tail B VSS} {W 40 L 1 nf 4} "matched to M1"

section "loads and mirrors"
device M3 pfet_01v8_lvt {D d1 G d1 S VIN B VIN} $load_unit "1 uA, weak inversion as M6"
device M3F pfet_01v8_lvt {D d1 G p3f S VIN B VIN} [concat $load_unit mult 5] "fast part"
device M5 pfet_01v8_lvt {D n7 G d1 S VIN B VIN} $load_unit "1:1 copy of M1 towards M7"
device M5F pfet_01v8_lvt {D n7 G p3f S VIN B VIN} [concat $load_unit mult 5] "fast part"
switched_pline d1 p3f
device M4 pfet_01v8_lvt {D d2 G d2 S VIN B VIN} $load_unit "1 uA"
device M4F pfet_01v8_lvt {D d2 G p4f S VIN B VIN} [concat $load_unit mult 5] "fast part"
device M6 pfet_01v8_lvt {D X G d2 S VIN B VIN} $load_unit "Vdsat 0.1 V, for X near VIN at ff hot"
device M6F pfet_01v8_lvt {D X G p4f S VIN B VIN} [concat $load_unit mult 5] "fast part"
switched_pline d2 p4f

section "sink at A"
device M9C nfet_01v8 {D n7 G VCN S a7 B VSS} [concat $cg_unit mult 2] "M9 at its density, holds a7 at A"
device M7 nfet_01v8 {D a7 G n7 S VSS B VSS} $sink_unit "1 uA, Vov 0.12 V"
device M7F nfet_01v8 {D a7 G n7f S VSS B VSS} [concat $sink_unit mult 5] "fast part"
device M8 nfet_01v8 {D A G n7 S VSS B VSS} $sink_unit "1:1 with M7"
device M8F nfet_01v8 {D A G n7f S VSS B VSS} [concat $sink_unit mult 5] "fast part"
switched_nline n7 n7f

section "common-gate device"
device M9 nfet_01v8 {D X G VCN S A B VSS} [concat $cg_unit mult 42] "21 uA at gm/Id 22, short for fT"
device CVCN nfet_01v8 {D VSS G VCN S VSS B VSS} {W 10 L 10 nf 1} "0.8 pF, holds VCN against X"

section "extra current through M9"
device M9C2 nfet_01v8 {D ICG G VCN S a10 B VSS} [concat $cg_unit mult 10] "M9 at its density"
units M10D 2 nfet_01v8 {D a10 G ICG S VSS B VSS} $icg_unit "ICG diode, 5 uA"
device M10DF nfet_01v8 {D a10 G n10f S VSS B VSS} [concat $icg_unit mult 10] "fast part"
units M10 8 nfet_01v8 {D A G ICG S VSS B VSS} $icg_unit "20 uA, 200 um2 for matching, Vdsat 0.14 V"
units M10F 8 nfet_01v8 {D A G n10f S VSS B VSS} [concat $icg_unit mult 5] "fast part, repeated for matching"
device M9C3 nfet_01v8 {D p11 G VCN S a12 B VSS} [concat $cg_unit mult 10] "holds M12 at A's level, else M11 runs 3 % high"
units M12 2 nfet_01v8 {D a12 G ICG S VSS B VSS} $icg_unit "5 uA into the M11 diode"
device M12F nfet_01v8 {D a12 G n10f S VSS B VSS} [concat $icg_unit mult 10] "fast part"
switched_nline ICG n10f
units M11D 2 pfet_01v8_lvt {D p11 G p11 S VIN B VIN} $source_unit "5 uA"
device M11DF pfet_01v8_lvt {D p11 G p11f S VIN B VIN} [concat $source_unit mult 10] "fast part"
units M11 8 pfet_01v8_lvt {D X G p11 S VIN B VIN} $source_unit "20 uA, weak inversion for X near VIN"
units M11F 8 pfet_01v8_lvt {D X G p11f S VIN B VIN} [concat $source_unit mult 5] "fast part, repeated for matching"
switched_pline p11 p11f

section "vcn replica"
device M14 pfet_01v8_lvt {D VCN G p11 S VIN B VIN} $source_unit "2.5 uA into the replica"
device M14F pfet_01v8_lvt {D VCN G p11f S VIN B VIN} [concat $source_unit mult 5] "fast part"
device M9R nfet_01v8 {D VCN G VCN S ar B VSS} [concat $cg_unit mult 5] "M9 at its density"
# VCN, p11 and the M12 leg hold each other at zero after a supply ramp. A trickle into VCN breaks that state.
device MSU pfet_01v8_lvt {D VCN G VSS S VIN B VIN} {W 0.42 L 20 nf 1} "0.1 to 0.5 uA, a few percent of the replica"
device M10R nfet_01v8 {D ar G VCN S VSS B VSS} $triode_unit "triode, sets A near 0.2 V"
device M10RF nfet_01v8 {D ar G vcnf S VSS B VSS} [concat $triode_unit mult 5] "fast part"
switched_nline VCN vcnf

section "compensation"
device CC cap_mim_m3_1 {c0 VOUT c1 A} {W 38 L 38} "3 pF, bottom plate on A"
