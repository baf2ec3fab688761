v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Every mirror is built from identical units, repeated where matching counts. Plain ngspice bins the kit's models on total width,
so a wider device of the same length mirrors about 3 % off there; the kit's own mode (ngbehavior=hsa) bins per finger. Nothing here
switches: the mode scales only the bias currents, so M10 and M11 keep their ratio to the one ICG reference through the mode edge.} -100 -720 0 0 0.25 0.25 {}
T {LOADS AND MIRRORS} 0 -580 0 0 0.3 0.3 {}
T {TAIL AND INPUT PAIR} 1050 280 0 0 0.3 0.3 {}
T {SINK AT A} 60 420 0 0 0.3 0.3 {}
T {COMMON-GATE DEVICE AND COMPENSATION} 2650 -20 0 0 0.3 0.3 {}
T {EXTRA CURRENT THROUGH M9} 3600 10 0 0 0.3 0.3 {}
T {VCN REPLICA} 6300 -760 0 0 0.3 0.3 {}
C {iopin.sym} -100 -500 0 1 {name=p1 lab=VIN}
C {iopin.sym} -100 700 0 1 {name=p2 lab=VSS}
C {ipin.sym} 800 100 0 0 {name=p3 lab=REF}
C {ipin.sym} 1720 100 0 1 {name=p4 lab=FB}
C {opin.sym} 2520 -100 0 0 {name=p5 lab=X}
C {iopin.sym} 2520 450 0 0 {name=p6 lab=A}
C {iopin.sym} 2700 400 0 0 {name=p7 lab=VOUT}
C {ipin.sym} 600 500 0 0 {name=p8 lab=ITAIL}
C {ipin.sym} 3600 200 0 0 {name=p9 lab=ICG}
C {ipin.sym} 6300 -480 0 0 {name=p10 lab=VCN}
C {ipin.sym} 7000 500 0 0 {name=p11 lab=KICK}
C {sky130_fd_pr/nfet3_01v8.sym} 760 600 0 0 {name=MT W=4 L=4 nf=1 mult=6 model=nfet_01v8 spiceprefix=X body=VSS}
T {ITAIL diode, 2 to 8 uA} 790 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 960 600 0 0 {name=M0 W=4 L=4 nf=1 mult=6 model=nfet_01v8 spiceprefix=X body=VSS}
T {1:1 with MT} 990 635 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 900 100 0 0 {name=M1 W=40 L=1 nf=4 model=nfet_01v8_lvt spiceprefix=X mult=1 body=VSS}
T {gm/Id 26 at 1 uA
and 23 at 6 uA} 700 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1620 100 0 1 {name=M2 W=40 L=1 nf=4 model=nfet_01v8_lvt spiceprefix=X mult=1 body=VSS}
T {matched to M1} 1650 125 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 6000 300 0 0 {name=CVCN_2 W=20 L=20 nf=1 model=nfet_01v8 spiceprefix=X mult=1 body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 6160 300 0 0 {name=CVCN_3 W=20 L=20 nf=1 model=nfet_01v8 spiceprefix=X mult=1 body=VSS}
C {lab_pin.sym} 5980 300 0 0 {name=l212 lab=VCN}
C {lab_pin.sym} 6020 270 0 1 {name=l213 lab=VSS}
C {lab_pin.sym} 6020 330 0 1 {name=l214 lab=VSS}
C {lab_pin.sym} 6140 300 0 0 {name=l215 lab=VCN}
C {lab_pin.sym} 6180 270 0 1 {name=l216 lab=VSS}
C {lab_pin.sym} 6180 330 0 1 {name=l217 lab=VSS}
T {CVCN_2, CVCN_3: 10 pF on VCN with CVCN,
against the supply ripple that IREP carries} 5990 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 800 -400 0 0 {name=M3_1 W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 940 -400 0 0 {name=M3_2 W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1020 -400 0 0 {name=M3_3 W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1100 -400 0 0 {name=M3_4 W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1180 -400 0 0 {name=M3_5 W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1260 -400 0 0 {name=M3_6 W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
T {M3_1 to M3_6: 1 to 4 uA; L 2, because at L 1
M5 ran 40 % above M3 at 1.98 V and 85 C} 940 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 0 -400 0 0 {name=M5_1 W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 180 -400 0 0 {name=M5_2 W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 280 -400 0 0 {name=M5_3 W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 380 -400 0 0 {name=M5_4 W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 480 -400 0 0 {name=M5_5 W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 580 -400 0 0 {name=M5_6 W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
T {M5_1 to M5_6: 1:1 copy of M1 towards M7} 40 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1500 -400 0 0 {name=M4_1 W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1640 -400 0 0 {name=M4_2 W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1720 -400 0 0 {name=M4_3 W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1800 -400 0 0 {name=M4_4 W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1880 -400 0 0 {name=M4_5 W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1960 -400 0 0 {name=M4_6 W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
T {M4_1 to M4_6: 1 to 4 uA} 1620 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2200 -400 0 0 {name=M6_1 W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2380 -400 0 0 {name=M6_2 W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2480 -400 0 0 {name=M6_3 W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2580 -400 0 0 {name=M6_4 W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2680 -400 0 0 {name=M6_5 W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2780 -400 0 0 {name=M6_6 W=2 L=2 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
T {M6_1 to M6_6: Vdsat 0.17 V in fast mode at tt,
for X near VIN at ff hot} 2440 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 300 0 0 {name=M9C W=2 L=0.5 nf=1 mult=2 model=nfet_01v8 spiceprefix=X body=VSS}
T {M9 at its density, holds a7 at A} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 0 600 0 0 {name=M7_1 W=1 L=2 nf=1 model=nfet_01v8 spiceprefix=X mult=1 body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 180 600 0 0 {name=M7_2 W=1 L=2 nf=1 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 280 600 0 0 {name=M7_3 W=1 L=2 nf=1 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 380 600 0 0 {name=M7_4 W=1 L=2 nf=1 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 480 600 0 0 {name=M7_5 W=1 L=2 nf=1 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 580 600 0 0 {name=M7_6 W=1 L=2 nf=1 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
T {M7_1 to M7_6: 1 to 4 uA} 40 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 600 0 0 {name=M8_1 W=1 L=2 nf=1 model=nfet_01v8 spiceprefix=X mult=1 body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1380 600 0 0 {name=M8_2 W=1 L=2 nf=1 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1480 600 0 0 {name=M8_3 W=1 L=2 nf=1 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1580 600 0 0 {name=M8_4 W=1 L=2 nf=1 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1680 600 0 0 {name=M8_5 W=1 L=2 nf=1 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 1780 600 0 0 {name=M8_6 W=1 L=2 nf=1 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
T {M8_1 to M8_6: 1:1 with M7} 1240 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 2400 100 0 0 {name=M9 W=2 L=0.5 nf=1 mult=42 model=nfet_01v8 spiceprefix=X body=VSS}
T {30 to 135 uA, short for fT} 2430 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 5800 300 0 0 {name=CVCN W=20 L=20 nf=1 model=nfet_01v8 spiceprefix=X mult=1 body=VSS}
T {3.4 pF, so VCN follows A through Cgs9
by only 6 % at the local loop crossover} 5830 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3700 300 0 0 {name=M9C2 W=2 L=0.5 nf=1 mult=10 model=nfet_01v8 spiceprefix=X body=VSS}
T {M9 at its density} 3730 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 3700 600 0 0 {name=M10D_1 W=30 L=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1 body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 3880 600 0 0 {name=M10D_2 W=30 L=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 3980 600 0 0 {name=M10D_3 W=30 L=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 4080 600 0 0 {name=M10D_4 W=30 L=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
T {M10D_1 to M10D_4: ICG diode, 7.5 to 34 uA;
960 um2 against the M10 and M12 errors} 3740 475 0 0 0.2 0.2 {}
T {M10 takes ICG through RD10 and its own gate capacitance, so a change of ICG
(supply ripple, the mode ramp) reaches A about as late as it reaches X
through M12, the p11 diode and M11.} 3600 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3900 250 0 0 {name=RD10 W=0.5 L=22 model=res_high_po spiceprefix=X mult=1}
T {14 kOhm into the 33 pF of M10, near
the p11 line's 0.4 us in fast mode} 4000 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1900 600 0 0 {name=M10_1 W=30 L=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1 body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2080 600 0 0 {name=M10_2 W=30 L=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2180 600 0 0 {name=M10_3 W=30 L=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2280 600 0 0 {name=M10_4 W=30 L=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2380 600 0 0 {name=M10_5 W=30 L=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2480 600 0 0 {name=M10_6 W=30 L=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2580 600 0 0 {name=M10_7 W=30 L=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2680 600 0 0 {name=M10_8 W=30 L=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2780 600 0 0 {name=M10_9 W=30 L=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2880 600 0 0 {name=M10_10 W=30 L=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 2980 600 0 0 {name=M10_11 W=30 L=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 3080 600 0 0 {name=M10_12 W=30 L=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 3180 600 0 0 {name=M10_13 W=30 L=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 3280 600 0 0 {name=M10_14 W=30 L=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 3380 600 0 0 {name=M10_15 W=30 L=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 3480 600 0 0 {name=M10_16 W=30 L=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
T {M10_1 to M10_16: 30 to 135 uA, Vdsat 0.13 V in fast mode at tt} 1920 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4400 300 0 0 {name=M9C3 W=2 L=0.5 nf=1 mult=10 model=nfet_01v8 spiceprefix=X body=VSS}
T {holds M12 at A's level,
else M11 runs 3 % high} 4430 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 4400 600 0 0 {name=M12_1 W=30 L=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1 body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 4580 600 0 0 {name=M12_2 W=30 L=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 4680 600 0 0 {name=M12_3 W=30 L=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
C {sky130_fd_pr/nfet3_01v8.sym} 4780 600 0 0 {name=M12_4 W=30 L=8 nf=2 model=nfet_01v8 spiceprefix=X mult=1 body=VSS hide_texts=true}
T {M12_1 to M12_4: 7.5 to 34 uA into the M11 diode} 4440 505 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5600 -400 0 0 {name=M11D_1 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5740 -400 0 0 {name=M11D_2 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5820 -400 0 0 {name=M11D_3 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5900 -400 0 0 {name=M11D_4 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5980 -400 0 0 {name=M11D_5 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 6060 -400 0 0 {name=M11D_6 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
T {M11D_1 to M11D_6: 7.5 to 34 uA; L 12 puts the family
in strong inversion, which halved its error at ss, -40 C} 5590 -325 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3000 -400 0 0 {name=M11_1 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3180 -400 0 0 {name=M11_2 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3280 -400 0 0 {name=M11_3 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3380 -400 0 0 {name=M11_4 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3480 -400 0 0 {name=M11_5 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3580 -400 0 0 {name=M11_6 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3680 -400 0 0 {name=M11_7 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3780 -400 0 0 {name=M11_8 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3880 -400 0 0 {name=M11_9 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 3980 -400 0 0 {name=M11_10 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4080 -400 0 0 {name=M11_11 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4180 -400 0 0 {name=M11_12 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4280 -400 0 0 {name=M11_13 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4380 -400 0 0 {name=M11_14 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4480 -400 0 0 {name=M11_15 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4580 -400 0 0 {name=M11_16 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4680 -400 0 0 {name=M11_17 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4780 -400 0 0 {name=M11_18 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4880 -400 0 0 {name=M11_19 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 4980 -400 0 0 {name=M11_20 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5080 -400 0 0 {name=M11_21 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5180 -400 0 0 {name=M11_22 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5280 -400 0 0 {name=M11_23 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 5380 -400 0 0 {name=M11_24 W=30 L=12 nf=2 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN hide_texts=true}
T {M11_1 to M11_24: 30 to 135 uA; W/L 2.5 keeps Vdsat under X's headroom at ff hot, L 12 for the stage's gain} 3020 -325 0 0 0.2 0.2 {}
T {VCN takes a constant current from the bias, so A sits near 0.31 V in low-power mode
and about 60 mV lower in fast mode, where M9 runs 4.5 times denser.
The resistor drop is PTAT, as the sinks' Vdsat is.} 6300 -700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 6400 -420 0 0 {name=M9R W=2 L=0.5 nf=1 mult=5 model=nfet_01v8 spiceprefix=X body=VSS}
T {M9 at its low-power density} 6520 -450 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6420 -300 0 0 {name=RR1 W=0.5 L=22 model=res_high_po spiceprefix=X mult=1}
T {RR1 to RR10: ten bias resistor units, 0.32 V at 2.1 uA,
so A clears Vdsat of M8 and M10 by 50 mV
on every seed at ss, -40 C} 6560 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 6420 -200 0 0 {name=RR2 W=0.5 L=22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 6420 -100 0 0 {name=RR3 W=0.5 L=22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 6420 0 0 0 {name=RR4 W=0.5 L=22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 6420 100 0 0 {name=RR5 W=0.5 L=22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 6420 200 0 0 {name=RR6 W=0.5 L=22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 6420 300 0 0 {name=RR7 W=0.5 L=22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 6420 400 0 0 {name=RR8 W=0.5 L=22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 6420 500 0 0 {name=RR9 W=0.5 L=22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 6420 600 0 0 {name=RR10 W=0.5 L=22 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2600 300 0 0 {name=CC W=37 L=37 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {2.8 pF, set between the margins at full and at light load;
c1, the bottom plate, on VOUT so that its parasitic
loads VOUT, not A} 2700 250 0 0 0.2 0.2 {}
N -100 -500 6100 -500 {lab=VIN}
N -100 700 6440 700 {lab=VSS}
N 20 -500 20 -430 {lab=VIN}
N 200 -500 200 -430 {lab=VIN}
N 300 -500 300 -430 {lab=VIN}
N 400 -500 400 -430 {lab=VIN}
N 500 -500 500 -430 {lab=VIN}
N 600 -500 600 -430 {lab=VIN}
C {lab_pin.sym} -20 -400 0 0 {name=l1 lab=d1}
C {lab_pin.sym} 160 -400 0 0 {name=l2 lab=d1}
C {lab_pin.sym} 260 -400 0 0 {name=l3 lab=d1}
C {lab_pin.sym} 360 -400 0 0 {name=l4 lab=d1}
C {lab_pin.sym} 460 -400 0 0 {name=l5 lab=d1}
C {lab_pin.sym} 560 -400 0 0 {name=l6 lab=d1}
N 20 -370 20 -340 {lab=n7}
N 200 -370 200 -340 {lab=n7}
N 300 -370 300 -340 {lab=n7}
N 400 -370 400 -340 {lab=n7}
N 500 -370 500 -340 {lab=n7}
N 600 -370 600 -340 {lab=n7}
N 20 -340 600 -340 {lab=n7}
C {lab_wire.sym} 350 -340 0 0 {name=l7 lab=n7}
N 20 -340 20 270 {lab=n7}
N 820 -500 820 -430 {lab=VIN}
N 960 -500 960 -430 {lab=VIN}
N 1040 -500 1040 -430 {lab=VIN}
N 1120 -500 1120 -430 {lab=VIN}
N 1200 -500 1200 -430 {lab=VIN}
N 1280 -500 1280 -430 {lab=VIN}
N 820 -370 820 -340 {lab=d1}
N 960 -370 960 -340 {lab=d1}
N 1040 -370 1040 -340 {lab=d1}
N 1120 -370 1120 -340 {lab=d1}
N 1200 -370 1200 -340 {lab=d1}
N 1280 -370 1280 -340 {lab=d1}
N 780 -400 770 -400 {lab=d1}
N 920 -400 910 -400 {lab=d1}
N 1000 -400 990 -400 {lab=d1}
N 1080 -400 1070 -400 {lab=d1}
N 1160 -400 1150 -400 {lab=d1}
N 1240 -400 1230 -400 {lab=d1}
N 770 -400 770 -340 {lab=d1}
N 910 -400 910 -340 {lab=d1}
N 990 -400 990 -340 {lab=d1}
N 1070 -400 1070 -340 {lab=d1}
N 1150 -400 1150 -340 {lab=d1}
N 1230 -400 1230 -340 {lab=d1}
N 770 -340 1280 -340 {lab=d1}
C {lab_wire.sym} 1020 -340 0 0 {name=l8 lab=d1}
N 920 -340 920 70 {lab=d1}
N 1520 -500 1520 -430 {lab=VIN}
N 1660 -500 1660 -430 {lab=VIN}
N 1740 -500 1740 -430 {lab=VIN}
N 1820 -500 1820 -430 {lab=VIN}
N 1900 -500 1900 -430 {lab=VIN}
N 1980 -500 1980 -430 {lab=VIN}
N 1520 -370 1520 -340 {lab=d2}
N 1660 -370 1660 -340 {lab=d2}
N 1740 -370 1740 -340 {lab=d2}
N 1820 -370 1820 -340 {lab=d2}
N 1900 -370 1900 -340 {lab=d2}
N 1980 -370 1980 -340 {lab=d2}
N 1480 -400 1470 -400 {lab=d2}
N 1620 -400 1610 -400 {lab=d2}
N 1700 -400 1690 -400 {lab=d2}
N 1780 -400 1770 -400 {lab=d2}
N 1860 -400 1850 -400 {lab=d2}
N 1940 -400 1930 -400 {lab=d2}
N 1470 -400 1470 -340 {lab=d2}
N 1610 -400 1610 -340 {lab=d2}
N 1690 -400 1690 -340 {lab=d2}
N 1770 -400 1770 -340 {lab=d2}
N 1850 -400 1850 -340 {lab=d2}
N 1930 -400 1930 -340 {lab=d2}
N 1470 -340 1980 -340 {lab=d2}
C {lab_wire.sym} 1720 -340 0 0 {name=l9 lab=d2}
N 1600 -340 1600 70 {lab=d2}
N 2220 -500 2220 -430 {lab=VIN}
N 2400 -500 2400 -430 {lab=VIN}
N 2500 -500 2500 -430 {lab=VIN}
N 2600 -500 2600 -430 {lab=VIN}
N 2700 -500 2700 -430 {lab=VIN}
N 2800 -500 2800 -430 {lab=VIN}
C {lab_pin.sym} 2180 -400 0 0 {name=l10 lab=d2}
C {lab_pin.sym} 2360 -400 0 0 {name=l11 lab=d2}
C {lab_pin.sym} 2460 -400 0 0 {name=l12 lab=d2}
C {lab_pin.sym} 2560 -400 0 0 {name=l13 lab=d2}
C {lab_pin.sym} 2660 -400 0 0 {name=l14 lab=d2}
C {lab_pin.sym} 2760 -400 0 0 {name=l15 lab=d2}
N 2220 -370 2220 -340 {lab=X}
N 2400 -370 2400 -340 {lab=X}
N 2500 -370 2500 -340 {lab=X}
N 2600 -370 2600 -340 {lab=X}
N 2700 -370 2700 -340 {lab=X}
N 2800 -370 2800 -340 {lab=X}
N 2220 -340 5400 -340 {lab=X}
N 2420 -340 2420 70 {lab=X}
N 2420 -100 2520 -100 {lab=X}
N 3020 -500 3020 -430 {lab=VIN}
N 3200 -500 3200 -430 {lab=VIN}
N 3300 -500 3300 -430 {lab=VIN}
N 3400 -500 3400 -430 {lab=VIN}
N 3500 -500 3500 -430 {lab=VIN}
N 3600 -500 3600 -430 {lab=VIN}
N 3700 -500 3700 -430 {lab=VIN}
N 3800 -500 3800 -430 {lab=VIN}
N 3900 -500 3900 -430 {lab=VIN}
N 4000 -500 4000 -430 {lab=VIN}
N 4100 -500 4100 -430 {lab=VIN}
N 4200 -500 4200 -430 {lab=VIN}
N 4300 -500 4300 -430 {lab=VIN}
N 4400 -500 4400 -430 {lab=VIN}
N 4500 -500 4500 -430 {lab=VIN}
N 4600 -500 4600 -430 {lab=VIN}
N 4700 -500 4700 -430 {lab=VIN}
N 4800 -500 4800 -430 {lab=VIN}
N 4900 -500 4900 -430 {lab=VIN}
N 5000 -500 5000 -430 {lab=VIN}
N 5100 -500 5100 -430 {lab=VIN}
N 5200 -500 5200 -430 {lab=VIN}
N 5300 -500 5300 -430 {lab=VIN}
N 5400 -500 5400 -430 {lab=VIN}
C {lab_pin.sym} 2980 -400 0 0 {name=l16 lab=p11}
C {lab_pin.sym} 3160 -400 0 0 {name=l17 lab=p11}
C {lab_pin.sym} 3260 -400 0 0 {name=l18 lab=p11}
C {lab_pin.sym} 3360 -400 0 0 {name=l19 lab=p11}
C {lab_pin.sym} 3460 -400 0 0 {name=l20 lab=p11}
C {lab_pin.sym} 3560 -400 0 0 {name=l21 lab=p11}
C {lab_pin.sym} 3660 -400 0 0 {name=l22 lab=p11}
C {lab_pin.sym} 3760 -400 0 0 {name=l23 lab=p11}
C {lab_pin.sym} 3860 -400 0 0 {name=l24 lab=p11}
C {lab_pin.sym} 3960 -400 0 0 {name=l25 lab=p11}
C {lab_pin.sym} 4060 -400 0 0 {name=l26 lab=p11}
C {lab_pin.sym} 4160 -400 0 0 {name=l27 lab=p11}
C {lab_pin.sym} 4260 -400 0 0 {name=l28 lab=p11}
C {lab_pin.sym} 4360 -400 0 0 {name=l29 lab=p11}
C {lab_pin.sym} 4460 -400 0 0 {name=l30 lab=p11}
C {lab_pin.sym} 4560 -400 0 0 {name=l31 lab=p11}
C {lab_pin.sym} 4660 -400 0 0 {name=l32 lab=p11}
C {lab_pin.sym} 4760 -400 0 0 {name=l33 lab=p11}
C {lab_pin.sym} 4860 -400 0 0 {name=l34 lab=p11}
C {lab_pin.sym} 4960 -400 0 0 {name=l35 lab=p11}
C {lab_pin.sym} 5060 -400 0 0 {name=l36 lab=p11}
C {lab_pin.sym} 5160 -400 0 0 {name=l37 lab=p11}
C {lab_pin.sym} 5260 -400 0 0 {name=l38 lab=p11}
C {lab_pin.sym} 5360 -400 0 0 {name=l39 lab=p11}
N 3020 -370 3020 -340 {lab=X}
N 3200 -370 3200 -340 {lab=X}
N 3300 -370 3300 -340 {lab=X}
N 3400 -370 3400 -340 {lab=X}
N 3500 -370 3500 -340 {lab=X}
N 3600 -370 3600 -340 {lab=X}
N 3700 -370 3700 -340 {lab=X}
N 3800 -370 3800 -340 {lab=X}
N 3900 -370 3900 -340 {lab=X}
N 4000 -370 4000 -340 {lab=X}
N 4100 -370 4100 -340 {lab=X}
N 4200 -370 4200 -340 {lab=X}
N 4300 -370 4300 -340 {lab=X}
N 4400 -370 4400 -340 {lab=X}
N 4500 -370 4500 -340 {lab=X}
N 4600 -370 4600 -340 {lab=X}
N 4700 -370 4700 -340 {lab=X}
N 4800 -370 4800 -340 {lab=X}
N 4900 -370 4900 -340 {lab=X}
N 5000 -370 5000 -340 {lab=X}
N 5100 -370 5100 -340 {lab=X}
N 5200 -370 5200 -340 {lab=X}
N 5300 -370 5300 -340 {lab=X}
N 5400 -370 5400 -340 {lab=X}
N 5620 -500 5620 -430 {lab=VIN}
N 5760 -500 5760 -430 {lab=VIN}
N 5840 -500 5840 -430 {lab=VIN}
N 5920 -500 5920 -430 {lab=VIN}
N 6000 -500 6000 -430 {lab=VIN}
N 6080 -500 6080 -430 {lab=VIN}
N 5620 -370 5620 -340 {lab=p11}
N 5760 -370 5760 -340 {lab=p11}
N 5840 -370 5840 -340 {lab=p11}
N 5920 -370 5920 -340 {lab=p11}
N 6000 -370 6000 -340 {lab=p11}
N 6080 -370 6080 -340 {lab=p11}
N 5580 -400 5570 -400 {lab=p11}
N 5720 -400 5710 -400 {lab=p11}
N 5800 -400 5790 -400 {lab=p11}
N 5880 -400 5870 -400 {lab=p11}
N 5960 -400 5950 -400 {lab=p11}
N 6040 -400 6030 -400 {lab=p11}
N 5570 -400 5570 -340 {lab=p11}
N 5710 -400 5710 -340 {lab=p11}
N 5790 -400 5790 -340 {lab=p11}
N 5870 -400 5870 -340 {lab=p11}
N 5950 -400 5950 -340 {lab=p11}
N 6030 -400 6030 -340 {lab=p11}
N 5570 -340 6080 -340 {lab=p11}
C {lab_wire.sym} 5900 -340 0 0 {name=l40 lab=p11}
N 5570 -340 5570 200 {lab=p11}
N 5570 200 4420 200 {lab=p11}
N 4420 200 4420 270 {lab=p11}
N 880 100 800 100 {lab=REF}
N 1640 100 1720 100 {lab=FB}
N 920 130 920 160 {lab=tail}
N 1600 130 1600 160 {lab=tail}
N 920 160 1600 160 {lab=tail}
C {lab_wire.sym} 1300 160 0 0 {name=l41 lab=tail}
N 980 570 980 160 {lab=tail}
N 600 500 860 500 {lab=ITAIL}
N 780 570 780 500 {lab=ITAIL}
N 740 600 720 600 {lab=ITAIL}
N 720 600 720 500 {lab=ITAIL}
N 860 500 860 600 {lab=ITAIL}
N 860 600 940 600 {lab=ITAIL}
N 780 630 780 700 {lab=VSS}
N 980 630 980 700 {lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l42 lab=VCN}
N 20 330 20 540 {lab=a7}
N 20 570 20 540 {lab=a7}
N 200 570 200 540 {lab=a7}
N 300 570 300 540 {lab=a7}
N 400 570 400 540 {lab=a7}
N 500 570 500 540 {lab=a7}
N 600 570 600 540 {lab=a7}
N 20 540 600 540 {lab=a7}
C {lab_wire.sym} 100 540 0 0 {name=l43 lab=a7}
N 20 630 20 700 {lab=VSS}
N 200 630 200 700 {lab=VSS}
N 300 630 300 700 {lab=VSS}
N 400 630 400 700 {lab=VSS}
N 500 630 500 700 {lab=VSS}
N 600 630 600 700 {lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l44 lab=n7}
C {lab_pin.sym} 160 600 0 0 {name=l45 lab=n7}
C {lab_pin.sym} 260 600 0 0 {name=l46 lab=n7}
C {lab_pin.sym} 360 600 0 0 {name=l47 lab=n7}
C {lab_pin.sym} 460 600 0 0 {name=l48 lab=n7}
C {lab_pin.sym} 560 600 0 0 {name=l49 lab=n7}
C {lab_pin.sym} 1180 600 0 0 {name=l50 lab=n7}
C {lab_pin.sym} 1360 600 0 0 {name=l51 lab=n7}
C {lab_pin.sym} 1460 600 0 0 {name=l52 lab=n7}
C {lab_pin.sym} 1560 600 0 0 {name=l53 lab=n7}
C {lab_pin.sym} 1660 600 0 0 {name=l54 lab=n7}
C {lab_pin.sym} 1760 600 0 0 {name=l55 lab=n7}
N 1220 570 1220 540 {lab=A}
N 1400 570 1400 540 {lab=A}
N 1500 570 1500 540 {lab=A}
N 1600 570 1600 540 {lab=A}
N 1700 570 1700 540 {lab=A}
N 1800 570 1800 540 {lab=A}
N 1220 630 1220 700 {lab=VSS}
N 1400 630 1400 700 {lab=VSS}
N 1500 630 1500 700 {lab=VSS}
N 1600 630 1600 700 {lab=VSS}
N 1700 630 1700 700 {lab=VSS}
N 1800 630 1800 700 {lab=VSS}
N 1220 540 3500 540 {lab=A}
C {lab_pin.sym} 1880 600 0 0 {name=l56 lab=icg10}
C {lab_pin.sym} 2060 600 0 0 {name=l57 lab=icg10}
C {lab_pin.sym} 2160 600 0 0 {name=l58 lab=icg10}
C {lab_pin.sym} 2260 600 0 0 {name=l59 lab=icg10}
C {lab_pin.sym} 2360 600 0 0 {name=l60 lab=icg10}
C {lab_pin.sym} 2460 600 0 0 {name=l61 lab=icg10}
C {lab_pin.sym} 2560 600 0 0 {name=l62 lab=icg10}
C {lab_pin.sym} 2660 600 0 0 {name=l63 lab=icg10}
C {lab_pin.sym} 2760 600 0 0 {name=l64 lab=icg10}
C {lab_pin.sym} 2860 600 0 0 {name=l65 lab=icg10}
C {lab_pin.sym} 2960 600 0 0 {name=l66 lab=icg10}
C {lab_pin.sym} 3060 600 0 0 {name=l67 lab=icg10}
C {lab_pin.sym} 3160 600 0 0 {name=l68 lab=icg10}
C {lab_pin.sym} 3260 600 0 0 {name=l69 lab=icg10}
C {lab_pin.sym} 3360 600 0 0 {name=l70 lab=icg10}
C {lab_pin.sym} 3460 600 0 0 {name=l71 lab=icg10}
N 1920 570 1920 540 {lab=A}
N 2100 570 2100 540 {lab=A}
N 2200 570 2200 540 {lab=A}
N 2300 570 2300 540 {lab=A}
N 2400 570 2400 540 {lab=A}
N 2500 570 2500 540 {lab=A}
N 2600 570 2600 540 {lab=A}
N 2700 570 2700 540 {lab=A}
N 2800 570 2800 540 {lab=A}
N 2900 570 2900 540 {lab=A}
N 3000 570 3000 540 {lab=A}
N 3100 570 3100 540 {lab=A}
N 3200 570 3200 540 {lab=A}
N 3300 570 3300 540 {lab=A}
N 3400 570 3400 540 {lab=A}
N 3500 570 3500 540 {lab=A}
N 1920 630 1920 700 {lab=VSS}
N 2100 630 2100 700 {lab=VSS}
N 2200 630 2200 700 {lab=VSS}
N 2300 630 2300 700 {lab=VSS}
N 2400 630 2400 700 {lab=VSS}
N 2500 630 2500 700 {lab=VSS}
N 2600 630 2600 700 {lab=VSS}
N 2700 630 2700 700 {lab=VSS}
N 2800 630 2800 700 {lab=VSS}
N 2900 630 2900 700 {lab=VSS}
N 3000 630 3000 700 {lab=VSS}
N 3100 630 3100 700 {lab=VSS}
N 3200 630 3200 700 {lab=VSS}
N 3300 630 3300 700 {lab=VSS}
N 3400 630 3400 700 {lab=VSS}
N 3500 630 3500 700 {lab=VSS}
C {lab_pin.sym} 2380 100 0 0 {name=l72 lab=VCN}
N 2420 130 2420 540 {lab=A}
N 2420 450 2520 450 {lab=A}
N 2420 200 2600 200 {lab=A}
N 2600 200 2600 270 {lab=A}
N 2600 330 2600 400 {lab=VOUT}
N 2600 400 2700 400 {lab=VOUT}
C {lab_pin.sym} 3680 300 0 0 {name=l73 lab=VCN}
N 3600 200 3900 200 {lab=ICG}
N 3720 200 3720 270 {lab=ICG}
N 3900 200 3900 220 {lab=ICG}
N 3900 280 3900 320 {lab=icg10}
C {lab_pin.sym} 3900 320 0 1 {name=l74 lab=icg10}
C {lab_pin.sym} 3880 250 0 0 {name=l75 lab=VSS}
N 3720 330 3720 540 {lab=a10}
N 3720 570 3720 540 {lab=a10}
N 3900 570 3900 540 {lab=a10}
N 4000 570 4000 540 {lab=a10}
N 4100 570 4100 540 {lab=a10}
N 3720 540 4100 540 {lab=a10}
C {lab_wire.sym} 3800 540 0 0 {name=l76 lab=a10}
N 3720 630 3720 700 {lab=VSS}
N 3900 630 3900 700 {lab=VSS}
N 4000 630 4000 700 {lab=VSS}
N 4100 630 4100 700 {lab=VSS}
C {lab_pin.sym} 3680 600 0 0 {name=l77 lab=ICG}
C {lab_pin.sym} 3860 600 0 0 {name=l78 lab=ICG}
C {lab_pin.sym} 3960 600 0 0 {name=l79 lab=ICG}
C {lab_pin.sym} 4060 600 0 0 {name=l80 lab=ICG}
C {lab_pin.sym} 4380 300 0 0 {name=l81 lab=VCN}
N 4420 330 4420 540 {lab=a12}
N 4420 570 4420 540 {lab=a12}
N 4600 570 4600 540 {lab=a12}
N 4700 570 4700 540 {lab=a12}
N 4800 570 4800 540 {lab=a12}
N 4420 540 4800 540 {lab=a12}
C {lab_wire.sym} 4500 540 0 0 {name=l82 lab=a12}
N 4420 630 4420 700 {lab=VSS}
N 4600 630 4600 700 {lab=VSS}
N 4700 630 4700 700 {lab=VSS}
N 4800 630 4800 700 {lab=VSS}
C {lab_pin.sym} 4380 600 0 0 {name=l83 lab=ICG}
C {lab_pin.sym} 4560 600 0 0 {name=l84 lab=ICG}
C {lab_pin.sym} 4660 600 0 0 {name=l85 lab=ICG}
C {lab_pin.sym} 4760 600 0 0 {name=l86 lab=ICG}
C {lab_pin.sym} 5780 300 0 0 {name=l87 lab=VCN}
N 5820 270 5820 330 {lab=VSS}
N 5820 330 5820 700 {lab=VSS}
N 6420 -450 6420 -480 {lab=VCN}
N 6420 -480 6300 -480 {lab=VCN}
N 6360 -480 6360 -420 {lab=VCN}
N 6360 -420 6380 -420 {lab=VCN}
N 6420 -390 6420 -330 {lab=ar}
C {lab_pin.sym} 6420 -360 0 0 {name=l88 lab=ar}
N 6420 -270 6420 -230 {lab=ar1}
C {lab_pin.sym} 6420 -250 0 0 {name=l89 lab=ar1}
N 6420 -170 6420 -130 {lab=ar2}
C {lab_pin.sym} 6420 -150 0 0 {name=l90 lab=ar2}
N 6420 -70 6420 -30 {lab=ar3}
C {lab_pin.sym} 6420 -50 0 0 {name=l91 lab=ar3}
N 6420 30 6420 70 {lab=ar4}
C {lab_pin.sym} 6420 50 0 0 {name=l92 lab=ar4}
N 6420 130 6420 170 {lab=ar5}
C {lab_pin.sym} 6420 150 0 0 {name=l93 lab=ar5}
N 6420 230 6420 270 {lab=ar6}
C {lab_pin.sym} 6420 250 0 0 {name=l94 lab=ar6}
N 6420 330 6420 370 {lab=ar7}
C {lab_pin.sym} 6420 350 0 0 {name=l95 lab=ar7}
N 6420 430 6420 470 {lab=ar8}
C {lab_pin.sym} 6420 450 0 0 {name=l96 lab=ar8}
N 6420 530 6420 570 {lab=ar9}
C {lab_pin.sym} 6420 550 0 0 {name=l97 lab=ar9}
N 6420 630 6420 700 {lab=VSS}
N 6400 -300 6370 -300 {lab=VSS}
N 6400 -200 6370 -200 {lab=VSS}
N 6400 -100 6370 -100 {lab=VSS}
N 6400 0 6370 0 {lab=VSS}
N 6400 100 6370 100 {lab=VSS}
N 6400 200 6370 200 {lab=VSS}
N 6400 300 6370 300 {lab=VSS}
N 6400 400 6370 400 {lab=VSS}
N 6400 500 6370 500 {lab=VSS}
N 6400 600 6370 600 {lab=VSS}
N 6370 -300 6370 700 {lab=VSS}
T {START-UP OF THE P11 LINE} 7000 -760 0 0 0.3 0.3 {}
T {At every start M10 would take its share of ICG through RD10 within a microsecond, while M12's one ICG slews the
90 pF of p11, so M11 sourced nothing into X for microseconds and VOUT went to VIN. KICK arms the sense while the
reference starts. Until MSP shows M11 at about 90 % of its final current, kick11 pulls p11 down at several times
ICG (MKS, MKC) and MXH holds X at VIN, so M10's current cannot pull X down before M11 sources its share. In
operation M11 runs at its full current and the kick rests off, with MXH fully off.} 7000 -740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 7100 -400 0 0 {name=MSP W=3 L=12 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN}
T {a tenth of an M11D unit,
same L as the family} 7130 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 7100 300 0 0 {name=MSN W=1.8 L=8 nf=1 model=nfet_01v8 spiceprefix=X mult=1 body=VSS}
T {0.9 of MSP's final current,
same L as M10D} 7130 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 7400 -400 0 0 {name=MKIP W=1 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN}
T {inverter of sense11} 7430 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 7400 300 0 0 {name=MKIN W=0.42 L=1 nf=1 model=nfet_01v8 spiceprefix=X mult=1 body=VSS}
T {L 1, so the slow
sense draws little} 7430 335 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 7700 0 0 0 {name=MKS W=1 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1 body=VSS}
T {kick switch, L 0.5 so that it
leaks little from p11 when hot} 7730 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 7700 300 0 0 {name=MKC W=40 L=0.5 nf=1 model=nfet_01v8 spiceprefix=X mult=1 body=VSS}
T {several times ICG, short
for a small gate on ICG} 7730 335 0 0 0.2 0.2 {}
C {lab_pin.sym} 7120 -430 0 1 {name=l200 lab=VIN}
C {lab_pin.sym} 7080 -400 0 0 {name=l201 lab=p11}
N 7120 -370 7120 270 {lab=sense11}
C {lab_wire.sym} 7120 -100 0 0 {name=l202 lab=sense11}
C {lab_pin.sym} 7080 300 0 0 {name=l203 lab=ICG}
C {lab_pin.sym} 7120 330 0 1 {name=l204 lab=VSS}
C {lab_pin.sym} 7420 -430 0 1 {name=l205 lab=VIN}
C {lab_pin.sym} 7380 -400 0 0 {name=l206 lab=sense11}
C {lab_pin.sym} 7380 300 0 0 {name=l207 lab=sense11}
N 7420 -370 7420 270 {lab=kick11}
C {lab_wire.sym} 7420 -100 0 0 {name=l208 lab=kick11}
C {lab_pin.sym} 7420 330 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 7720 -30 0 1 {name=l210 lab=p11}
C {lab_pin.sym} 7680 0 0 0 {name=l211 lab=kick11}
N 7720 30 7720 270 {lab=kk}
C {lab_wire.sym} 7720 150 0 0 {name=l212 lab=kk}
C {lab_pin.sym} 7680 300 0 0 {name=l213 lab=ICG}
C {lab_pin.sym} 7720 330 0 1 {name=l214 lab=VSS}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 8000 -400 0 0 {name=MKBP W=1 L=1 nf=1 model=pfet_01v8_lvt spiceprefix=X mult=1 body=VIN}
T {inverter of kick11} 8030 -365 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 8000 300 0 0 {name=MKBN W=0.42 L=1 nf=1 model=nfet_01v8 spiceprefix=X mult=1 body=VSS}
T {as MKIN} 8030 335 0 0 0.2 0.2 {}
C {lab_pin.sym} 8020 -430 0 1 {name=l215 lab=VIN}
C {lab_pin.sym} 7980 -400 0 0 {name=l216 lab=kick11}
C {lab_pin.sym} 7980 300 0 0 {name=l217 lab=kick11}
N 8020 -370 8020 270 {lab=kick11b}
C {lab_wire.sym} 8020 -100 0 0 {name=l218 lab=kick11b}
C {lab_pin.sym} 8020 330 0 1 {name=l219 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 8300 -400 0 0 {name=MXH W=20 L=0.5 nf=1 model=pfet_01v8 spiceprefix=X mult=1 body=VIN}
T {holds X at VIN against M10's current at
fast-mode bias; not lvt, whose leakage
into X cost 14 mV at ff, 85 C} 8330 -365 0 0 0.2 0.2 {}
C {lab_pin.sym} 8320 -430 0 1 {name=l220 lab=VIN}
C {lab_pin.sym} 8280 -400 0 0 {name=l221 lab=kick11b}
C {lab_pin.sym} 8320 -370 0 1 {name=l222 lab=X}
C {sky130_fd_pr/nfet3_01v8.sym} 7200 500 0 0 {name=MSE W=0.42 L=0.15 nf=1 model=nfet_01v8 spiceprefix=X mult=1 body=VSS}
T {arms the kick while
the reference starts} 7230 535 0 0 0.2 0.2 {}
C {lab_pin.sym} 7220 470 0 1 {name=l226 lab=sense11}
N 7000 500 7180 500 {lab=KICK}
C {lab_pin.sym} 7220 530 0 1 {name=l227 lab=VSS}
