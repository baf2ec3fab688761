port VIN inout
port VSS inout
port X in
port VOUT inout
port IBLEED in
port ENB in
port FAST in
port FASTB in

section "pass device"
device MP pfet_01v8 {D VOUT G X S VIN B VIN} {W 1850 L 0.18 nf 370} "16 mA at X 0.3 V and Vsd 0.3 V at ss, -40 C, VIN 1.5 V; L 0.18 cuts the ff hot off-current 70 times"

section "pull-up of X while disabled"
device MPU pfet_01v8_lvt {D X G enable S VIN B VIN} {W 1 L 0.5 nf 1} "charges X to VIN in about 70 ns, and the long L keeps its leakage into X low while enabled"
# MPU lets go of X over about 10 us after EN rises. Released at once, X fell to ground within 100 ns, and MP
# charged VOUT to VIN before the loop could answer.
device MINP1 pfet_01v8_lvt {D pullup G ENB S VIN B VIN} {W 0.42 L 20 nf 1} "two in series, about 0.5 uA at tt, for the slow release"
device MINP2 pfet_01v8_lvt {D enable G ENB S pullup B VIN} {W 0.42 L 20 nf 1} "the kit has no longer lvt PMOS"
device CEN nfet_01v8 {D VSS G enable S VSS B VSS} {W 20 L 20 nf 1} "3.4 pF, largest above threshold, where MPU lets go"
device MINN nfet_01v8 {D enable G ENB S VSS B VSS} {W 0.42 L 0.15 nf 1} "inverter of ENB, minimum size"

section "fast-mode bleed"
# IBLEED comes from the fast gate line of the bias and is zero in low-power mode, so the bleed ramps
# with the first-stage currents. Gated by FAST, it came on late and left X near VIN at no load while
# the common-gate current rose.
device MB1 nfet_01v8 {D IBLEED G IBLEED S VSS B VSS} {W 2 L 1 nf 1} "diode for the 10 uA of IBLEED, about 0.78 V of Vgs at tt"
device MB2 nfet_01v8 {D VOUT G IBLEED S VSS B VSS} {W 26 L 1 nf 13} "thirteen units of MB1 sink 130 uA, for the light-load pole at ff hot; L 1 keeps it flat to VOUT 1.16 V"
