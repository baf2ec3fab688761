v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {A plain three-quarter tap: four equal units, one above FB and three below.
The accuracy comes from the loop gain of the first stage, not from an offset in the ratio.
CFF carries no DC current, so the ratio is the resistors' alone.} 100 -260 0 0 0.25 0.25 {}
T {Every unit and dummy is two series segments of W 2 L 45.5 (R1A and R1B make R1),
as drawn. The layout puts all twelve in one row, interleaved about a common centroid:
RD1A RD1B R2B R1A R3B R4B R4A R3A R1B R2A RD2A RD2B} 100 -170 0 0 0.2 0.2 {}
C {iopin.sym} 300 -80 0 1 {name=p1 lab=VOUT}
C {opin.sym} 760 120 0 0 {name=p2 lab=FB}
C {iopin.sym} 60 640 0 1 {name=p3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R1A W=2 L=45.5 model=res_high_po spiceprefix=X mult=1}
N 380 0 360 0 {lab=VSS}
T {15 kOhm unit in two segments, 182 um2 for a
3 sigma error near 2 mV at VOUT} 540 30 0 0 0.2 0.2 {}
N 400 30 400 50 {lab=mid1}
C {lab_pin.sym} 400 40 0 1 {name=l1 lab=mid1}
C {sky130_fd_pr/res_high_po.sym} 400 80 0 0 {name=R1B W=2 L=45.5 model=res_high_po spiceprefix=X mult=1}
N 380 80 360 80 {lab=VSS}
N 400 110 400 130 {lab=FB}
C {sky130_fd_pr/res_high_po.sym} 400 160 0 0 {name=R2A W=2 L=45.5 model=res_high_po spiceprefix=X mult=1}
N 380 160 360 160 {lab=VSS}
T {same as R1} 540 190 0 0 0.2 0.2 {}
N 400 190 400 210 {lab=mid2}
C {lab_pin.sym} 400 200 0 1 {name=l3 lab=mid2}
C {sky130_fd_pr/res_high_po.sym} 400 240 0 0 {name=R2B W=2 L=45.5 model=res_high_po spiceprefix=X mult=1}
N 380 240 360 240 {lab=VSS}
N 400 270 400 290 {lab=tap2}
C {lab_pin.sym} 400 280 0 1 {name=l4 lab=tap2}
C {sky130_fd_pr/res_high_po.sym} 400 320 0 0 {name=R3A W=2 L=45.5 model=res_high_po spiceprefix=X mult=1}
N 380 320 360 320 {lab=VSS}
T {same as R1} 540 350 0 0 0.2 0.2 {}
N 400 350 400 370 {lab=mid3}
C {lab_pin.sym} 400 360 0 1 {name=l5 lab=mid3}
C {sky130_fd_pr/res_high_po.sym} 400 400 0 0 {name=R3B W=2 L=45.5 model=res_high_po spiceprefix=X mult=1}
N 380 400 360 400 {lab=VSS}
N 400 430 400 450 {lab=tap3}
C {lab_pin.sym} 400 440 0 1 {name=l6 lab=tap3}
C {sky130_fd_pr/res_high_po.sym} 400 480 0 0 {name=R4A W=2 L=45.5 model=res_high_po spiceprefix=X mult=1}
N 380 480 360 480 {lab=VSS}
T {same as R1} 540 510 0 0 0.2 0.2 {}
N 400 510 400 530 {lab=mid4}
C {lab_pin.sym} 400 520 0 1 {name=l7 lab=mid4}
C {sky130_fd_pr/res_high_po.sym} 400 560 0 0 {name=R4B W=2 L=45.5 model=res_high_po spiceprefix=X mult=1}
N 380 560 360 560 {lab=VSS}
N 300 -80 400 -80 {lab=VOUT}
N 400 -80 400 -30 {lab=VOUT}
N 400 120 760 120 {lab=FB}
N 400 590 400 640 {lab=VSS}
N 60 640 1060 640 {lab=VSS}
N 360 0 360 640 {lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=RD1A W=2 L=45.5 model=res_high_po spiceprefix=X mult=1}
N 200 170 200 150 {lab=VSS}
N 200 150 160 150 {lab=VSS}
N 200 230 200 250 {lab=VSS}
N 200 250 160 250 {lab=VSS}
N 180 200 160 200 {lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=RD1B W=2 L=45.5 model=res_high_po spiceprefix=X mult=1}
N 200 370 200 350 {lab=VSS}
N 200 350 160 350 {lab=VSS}
N 200 430 200 450 {lab=VSS}
N 200 450 160 450 {lab=VSS}
N 180 400 160 400 {lab=VSS}
N 160 150 160 640 {lab=VSS}
T {end dummy} 215 460 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=RD2A W=2 L=45.5 model=res_high_po spiceprefix=X mult=1}
N 1000 170 1000 150 {lab=VSS}
N 1000 150 960 150 {lab=VSS}
N 1000 230 1000 250 {lab=VSS}
N 1000 250 960 250 {lab=VSS}
N 980 200 960 200 {lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1000 400 0 0 {name=RD2B W=2 L=45.5 model=res_high_po spiceprefix=X mult=1}
N 1000 370 1000 350 {lab=VSS}
N 1000 350 960 350 {lab=VSS}
N 1000 430 1000 450 {lab=VSS}
N 1000 450 960 450 {lab=VSS}
N 980 400 960 400 {lab=VSS}
N 960 150 960 640 {lab=VSS}
T {end dummy} 1015 460 0 0 0.2 0.2 {}
N 860 -30 860 -50 {lab=FB}
C {lab_pin.sym} 860 -50 0 1 {name=l20 lab=FB}
N 860 30 860 60 {lab=VOUT}
C {lab_pin.sym} 860 60 0 1 {name=l21 lab=VOUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 0 0 0 {name=CFF W=32 L=32 model=cap_mim_m3_1 spiceprefix=X MF=1}
T {2 pF across R1, 5 MHz with R1: FB keeps its 3/4 tap
through the loop's crossover, so the pair's gate adds no pole there.
c1, the bottom plate, on VOUT} 900 -40 0 0 0.2 0.2 {}
