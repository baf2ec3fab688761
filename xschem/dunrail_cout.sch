v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -60 0 1 {name=p1 lab=VOUT}
C {iopin.sym} 880 920 0 0 {name=p2 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 0 0 0 {name=C2 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C3 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C4 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C5 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 0 0 0 {name=C6 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C7 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 0 0 0 {name=C8 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C9 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 0 0 0 {name=C10 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=C11 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 200 0 0 {name=C12 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 200 0 0 {name=C13 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 200 0 0 {name=C14 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=C15 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 200 0 0 {name=C16 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 200 0 0 {name=C17 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 200 0 0 {name=C18 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 200 0 0 {name=C19 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=C20 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 200 0 0 {name=C21 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 200 0 0 {name=C22 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 400 0 0 {name=C23 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 400 0 0 {name=C24 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 400 0 0 {name=C25 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=C26 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 400 0 0 {name=C27 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 400 0 0 {name=C28 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 400 0 0 {name=C29 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 400 0 0 {name=C30 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=C31 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 400 0 0 {name=C32 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 400 0 0 {name=C33 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 600 0 0 {name=C34 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 600 0 0 {name=C35 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 600 0 0 {name=C36 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 600 0 0 {name=C37 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 600 0 0 {name=C38 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 600 0 0 {name=C39 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 600 0 0 {name=C40 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 600 0 0 {name=C41 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 600 0 0 {name=C42 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 600 0 0 {name=C43 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 600 0 0 {name=C44 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 800 0 0 {name=C45 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 180 800 0 0 {name=C46 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 800 0 0 {name=C47 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=C48 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 800 0 0 {name=C49 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 420 800 0 0 {name=C50 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 800 0 0 {name=C51 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 800 0 0 {name=C52 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 800 0 0 {name=C53 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 800 0 0 {name=C54 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 800 0 0 {name=C55 W=30 L=30 model=cap_mim_m3_1 spiceprefix=X MF=1 hide_texts=true}
T {C1 to C55, 1.82 pF units of 30 x 30 um;
55 of them make 100 pF at tt} 820 -20 0 0 0.2 0.2 {}
N -200 -60 720 -60 {lab=VOUT}
N -100 -60 -100 740 {lab=VOUT}
N -100 140 720 140 {lab=VOUT}
N -100 340 720 340 {lab=VOUT}
N -100 540 720 540 {lab=VOUT}
N -100 740 720 740 {lab=VOUT}
N 0 60 780 60 {lab=VSS}
N 120 260 780 260 {lab=VSS}
N 120 460 780 460 {lab=VSS}
N 120 660 780 660 {lab=VSS}
N 120 860 780 860 {lab=VSS}
N 780 60 780 920 {lab=VSS}
N 780 920 880 920 {lab=VSS}
N 0 -30 0 -60 {lab=VOUT}
N 0 30 0 60 {lab=VSS}
N 180 -30 180 -60 {lab=VOUT}
N 180 30 180 60 {lab=VSS}
N 240 -30 240 -60 {lab=VOUT}
N 240 30 240 60 {lab=VSS}
N 300 -30 300 -60 {lab=VOUT}
N 300 30 300 60 {lab=VSS}
N 360 -30 360 -60 {lab=VOUT}
N 360 30 360 60 {lab=VSS}
N 420 -30 420 -60 {lab=VOUT}
N 420 30 420 60 {lab=VSS}
N 480 -30 480 -60 {lab=VOUT}
N 480 30 480 60 {lab=VSS}
N 540 -30 540 -60 {lab=VOUT}
N 540 30 540 60 {lab=VSS}
N 600 -30 600 -60 {lab=VOUT}
N 600 30 600 60 {lab=VSS}
N 660 -30 660 -60 {lab=VOUT}
N 660 30 660 60 {lab=VSS}
N 720 -30 720 -60 {lab=VOUT}
N 720 30 720 60 {lab=VSS}
N 120 170 120 140 {lab=VOUT}
N 120 230 120 260 {lab=VSS}
N 180 170 180 140 {lab=VOUT}
N 180 230 180 260 {lab=VSS}
N 240 170 240 140 {lab=VOUT}
N 240 230 240 260 {lab=VSS}
N 300 170 300 140 {lab=VOUT}
N 300 230 300 260 {lab=VSS}
N 360 170 360 140 {lab=VOUT}
N 360 230 360 260 {lab=VSS}
N 420 170 420 140 {lab=VOUT}
N 420 230 420 260 {lab=VSS}
N 480 170 480 140 {lab=VOUT}
N 480 230 480 260 {lab=VSS}
N 540 170 540 140 {lab=VOUT}
N 540 230 540 260 {lab=VSS}
N 600 170 600 140 {lab=VOUT}
N 600 230 600 260 {lab=VSS}
N 660 170 660 140 {lab=VOUT}
N 660 230 660 260 {lab=VSS}
N 720 170 720 140 {lab=VOUT}
N 720 230 720 260 {lab=VSS}
N 120 370 120 340 {lab=VOUT}
N 120 430 120 460 {lab=VSS}
N 180 370 180 340 {lab=VOUT}
N 180 430 180 460 {lab=VSS}
N 240 370 240 340 {lab=VOUT}
N 240 430 240 460 {lab=VSS}
N 300 370 300 340 {lab=VOUT}
N 300 430 300 460 {lab=VSS}
N 360 370 360 340 {lab=VOUT}
N 360 430 360 460 {lab=VSS}
N 420 370 420 340 {lab=VOUT}
N 420 430 420 460 {lab=VSS}
N 480 370 480 340 {lab=VOUT}
N 480 430 480 460 {lab=VSS}
N 540 370 540 340 {lab=VOUT}
N 540 430 540 460 {lab=VSS}
N 600 370 600 340 {lab=VOUT}
N 600 430 600 460 {lab=VSS}
N 660 370 660 340 {lab=VOUT}
N 660 430 660 460 {lab=VSS}
N 720 370 720 340 {lab=VOUT}
N 720 430 720 460 {lab=VSS}
N 120 570 120 540 {lab=VOUT}
N 120 630 120 660 {lab=VSS}
N 180 570 180 540 {lab=VOUT}
N 180 630 180 660 {lab=VSS}
N 240 570 240 540 {lab=VOUT}
N 240 630 240 660 {lab=VSS}
N 300 570 300 540 {lab=VOUT}
N 300 630 300 660 {lab=VSS}
N 360 570 360 540 {lab=VOUT}
N 360 630 360 660 {lab=VSS}
N 420 570 420 540 {lab=VOUT}
N 420 630 420 660 {lab=VSS}
N 480 570 480 540 {lab=VOUT}
N 480 630 480 660 {lab=VSS}
N 540 570 540 540 {lab=VOUT}
N 540 630 540 660 {lab=VSS}
N 600 570 600 540 {lab=VOUT}
N 600 630 600 660 {lab=VSS}
N 660 570 660 540 {lab=VOUT}
N 660 630 660 660 {lab=VSS}
N 720 570 720 540 {lab=VOUT}
N 720 630 720 660 {lab=VSS}
N 120 770 120 740 {lab=VOUT}
N 120 830 120 860 {lab=VSS}
N 180 770 180 740 {lab=VOUT}
N 180 830 180 860 {lab=VSS}
N 240 770 240 740 {lab=VOUT}
N 240 830 240 860 {lab=VSS}
N 300 770 300 740 {lab=VOUT}
N 300 830 300 860 {lab=VSS}
N 360 770 360 740 {lab=VOUT}
N 360 830 360 860 {lab=VSS}
N 420 770 420 740 {lab=VOUT}
N 420 830 420 860 {lab=VSS}
N 480 770 480 740 {lab=VOUT}
N 480 830 480 860 {lab=VSS}
N 540 770 540 740 {lab=VOUT}
N 540 830 540 860 {lab=VSS}
N 600 770 600 740 {lab=VOUT}
N 600 830 600 860 {lab=VSS}
N 660 770 660 740 {lab=VOUT}
N 660 830 660 860 {lab=VSS}
N 720 770 720 740 {lab=VOUT}
N 720 830 720 860 {lab=VSS}
