v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -100 -200 0 1 {name=p1 lab=VIN}
C {iopin.sym} -100 400 0 1 {name=p2 lab=VSS}
C {ipin.sym} 600 60 0 0 {name=p3 lab=X}
C {iopin.sym} 1200 100 0 0 {name=p4 lab=VOUT}
C {ipin.sym} 700 200 0 0 {name=p5 lab=IBLEED}
C {ipin.sym} -40 100 0 0 {name=p6 lab=ENB}
T {PASS DEVICE} 760 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 780 0 0 0 {name=MP W=1850 L=0.18 nf=370 model=pfet_01v8 spiceprefix=X mult=1 body=VIN}
T {16 mA at X 0.3 V and Vsd 0.3 V at ss, -40 C, VIN 1.5 V;
L 0.18 cuts the ff hot off-current 70 times} 820 -110 0 0 0.2 0.2 {}
T {PULL-UP OF X WHILE DISABLED} 0 -300 0 0 0.3 0.3 {}
T {MPU lets go of X over about 10 us after EN rises. Released at once,
X fell to ground within 100 ns, and MP charged VOUT to VIN
before the loop could answer.} 0 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 400 -120 0 0 {name=MPU W=1 L=0.5 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN}
T {charges X to VIN in about 70 ns; the long L
keeps its leakage into X low while enabled} 450 -88 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 100 -120 0 0 {name=MINP1 W=0.42 L=20 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN}
T {two in series, about 0.5 uA
at tt, for the slow release} 130 -88 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 100 0 0 0 {name=MINP2 W=0.42 L=20 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN}
T {the kit has no longer lvt PMOS} 130 32 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 420 250 0 0 {name=CEN W=20 L=20 nf=1 model=nfet_01v8 spiceprefix=X mult=1 body=VSS}
T {3.4 pF, largest above
threshold, where MPU lets go} 450 282 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 100 200 0 0 {name=MINN W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X mult=1 body=VSS}
T {inverter of ENB, minimum size} 130 232 0 0 0.2 0.2 {}
T {FAST-MODE BLEED} 760 160 0 0 0.3 0.3 {}
T {IBLEED comes from the fast gate line of the bias and is zero in low-power mode,
so the bleed ramps with the first-stage currents. Gated by FAST, it came on late
and left X near VIN at no load while the common-gate current rose.} 760 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 800 260 0 0 {name=MB1 W=2 L=1 nf=1 model=nfet_01v8 spiceprefix=X mult=1 body=VSS}
T {diode for the 10 uA of IBLEED,
about 0.78 V of Vgs at tt} 830 292 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1040 260 0 0 {name=MB2 W=26 L=1 nf=13 model=nfet_01v8 spiceprefix=X mult=1 body=VSS}
T {thirteen units of MB1 sink 130 uA,
for the light-load pole at ff hot;
L 1 keeps it flat to VOUT 1.16 V} 1070 292 0 0 0.2 0.2 {}
N -100 -200 1200 -200 {lab=VIN}
N -100 400 1200 400 {lab=VSS}
N 120 -200 120 -150 {lab=VIN}
N 420 -200 420 -150 {lab=VIN}
N 800 -200 800 -30 {lab=VIN}
N 80 -120 40 -120 {lab=ENB}
N 80 0 40 0 {lab=ENB}
N 80 200 40 200 {lab=ENB}
N 40 -120 40 200 {lab=ENB}
N -40 100 40 100 {lab=ENB}
N 120 -90 120 -30 {lab=pullup}
C {lab_pin.sym} 120 -60 0 0 {name=l1 lab=pullup}
N 120 30 120 170 {lab=enable}
N 120 100 360 100 {lab=enable}
C {lab_wire.sym} 300 100 0 0 {name=l2 lab=enable}
N 360 -120 360 250 {lab=enable}
N 360 -120 380 -120 {lab=enable}
N 360 250 400 250 {lab=enable}
N 120 230 120 400 {lab=VSS}
N 440 220 440 280 {lab=VSS}
N 440 280 440 400 {lab=VSS}
N 420 -90 420 0 {lab=X}
N 420 0 760 0 {lab=X}
N 600 60 680 60 {lab=X}
N 680 60 680 0 {lab=X}
N 800 30 800 100 {lab=VOUT}
N 800 100 1200 100 {lab=VOUT}
N 820 230 820 200 {lab=IBLEED}
N 760 200 820 200 {lab=IBLEED}
N 700 200 760 200 {lab=IBLEED}
N 760 200 760 260 {lab=IBLEED}
N 760 260 780 260 {lab=IBLEED}
N 820 200 980 200 {lab=IBLEED}
N 980 200 980 260 {lab=IBLEED}
N 980 260 1020 260 {lab=IBLEED}
N 1060 230 1060 100 {lab=VOUT}
N 820 290 820 400 {lab=VSS}
N 1060 290 1060 400 {lab=VSS}
