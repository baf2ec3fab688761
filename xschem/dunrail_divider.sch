v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {A plain three-quarter tap: four equal units, one above FB and three below.
The accuracy comes from the loop gain of the first stage, not from an offset in the ratio.
CFF carries no DC current, so the ratio is the resistors' alone.} 100 -220 0 0 0.25 0.25 {}
C {iopin.sym} 300 -80 0 1 {name=p1 lab=VOUT}
C {opin.sym} 760 50 0 0 {name=p2 lab=FB}
C {iopin.sym} 60 400 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=RD1 W=2 L=91 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R1 W=2 L=91 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 100 0 0 {name=R2 W=2 L=91 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R3 W=2 L=91 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R4 W=2 L=91 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=RD2 W=2 L=91 model=res_high_po spiceprefix=X mult=1}
T {end dummy} 215 235 0 0 0.2 0.2 {}
T {15 kOhm unit, 182 um2 for a 3 sigma
error near 2 mV at VOUT} 540 -20 0 0 0.2 0.2 {}
T {15 kOhm unit, same as R1} 540 90 0 0 0.2 0.2 {}
T {15 kOhm unit, same as R1} 540 190 0 0 0.2 0.2 {}
T {15 kOhm unit, same as R1} 540 290 0 0 0.2 0.2 {}
T {end dummy} 1015 235 0 0 0.2 0.2 {}
N 300 -80 400 -80 {lab=VOUT}
N 400 -80 400 -30 {lab=VOUT}
N 400 30 400 70 {lab=FB}
N 400 50 760 50 {lab=FB}
N 400 130 400 170 {lab=tap2}
C {lab_pin.sym} 400 150 0 1 {name=l1 lab=tap2}
N 400 230 400 270 {lab=tap3}
C {lab_pin.sym} 400 250 0 1 {name=l2 lab=tap3}
N 400 330 400 400 {lab=VSS}
N 60 400 1060 400 {lab=VSS}
N 380 0 360 0 {lab=VSS}
N 380 100 360 100 {lab=VSS}
N 380 200 360 200 {lab=VSS}
N 380 300 360 300 {lab=VSS}
N 360 0 360 400 {lab=VSS}
N 200 170 200 140 {lab=VSS}
N 200 140 160 140 {lab=VSS}
N 160 140 160 400 {lab=VSS}
N 180 200 160 200 {lab=VSS}
N 200 230 200 400 {lab=VSS}
N 1000 170 1000 140 {lab=VSS}
N 1000 140 960 140 {lab=VSS}
N 960 140 960 400 {lab=VSS}
N 980 200 960 200 {lab=VSS}
N 1000 230 1000 400 {lab=VSS}
N 860 -30 860 -50 {lab=FB}
C {lab_pin.sym} 860 -50 0 1 {name=l3 lab=FB}
N 860 30 860 60 {lab=VOUT}
C {lab_pin.sym} 860 60 0 1 {name=l4 lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 0 0 0 {name=CFF W=32 L=32 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {2 pF across R1, 5 MHz with R1: FB keeps its 3/4 tap
through the loop's crossover, so the pair's gate adds no pole there.
c1, the bottom plate, on VOUT} 900 -40 0 0 0.2 0.2 {}
