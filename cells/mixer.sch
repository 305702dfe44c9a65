v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {I quad} -200 -340 0 0 0.3 0.3 {}
T {Q quad} 400 -340 0 0 0.3 0.3 {}
T {coupling, 5.5 pF per side: 12 ohm at 2.44 GHz} -200 160 0 0 0.2 0.2 {}
T {W=40: 23 ohm on at 1.55 V drive, 2 x 70 fF per LO pin} -200 -300 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=rf_p}
C {devices/ipin.sym} -600 -260 0 0 {name=p2 lab=rf_n}
C {devices/ipin.sym} -600 -220 0 0 {name=p3 lab=lo_ip}
C {devices/ipin.sym} -600 -180 0 0 {name=p4 lab=lo_in}
C {devices/ipin.sym} -600 -140 0 0 {name=p5 lab=lo_qp}
C {devices/ipin.sym} -600 -100 0 0 {name=p6 lab=lo_qn}
C {devices/iopin.sym} -600 -60 0 0 {name=p7 lab=bb_ip}
C {devices/iopin.sym} -600 -20 0 0 {name=p8 lab=bb_in}
C {devices/iopin.sym} -600 20 0 0 {name=p9 lab=bb_qp}
C {devices/iopin.sym} -600 60 0 0 {name=p10 lab=bb_qn}
C {devices/iopin.sym} -600 100 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=M1 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l1 lab=swp}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l2 lab=lo_ip}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l3 lab=bb_ip}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -50 -200 0 0 {name=M2 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -30 -230 0 1 {name=l5 lab=swn}
C {devices/lab_pin.sym} -70 -200 0 0 {name=l6 lab=lo_ip}
C {devices/lab_pin.sym} -30 -170 0 1 {name=l7 lab=bb_in}
C {devices/lab_pin.sym} -30 -200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=M3 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l9 lab=swp}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l10 lab=lo_in}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l11 lab=bb_in}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 250 -200 0 0 {name=M4 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 270 -230 0 1 {name=l13 lab=swn}
C {devices/lab_pin.sym} 230 -200 0 0 {name=l14 lab=lo_in}
C {devices/lab_pin.sym} 270 -170 0 1 {name=l15 lab=bb_ip}
C {devices/lab_pin.sym} 270 -200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M5 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l17 lab=swp}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l18 lab=lo_qp}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l19 lab=bb_qp}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 550 -200 0 0 {name=M6 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 570 -230 0 1 {name=l21 lab=swn}
C {devices/lab_pin.sym} 530 -200 0 0 {name=l22 lab=lo_qp}
C {devices/lab_pin.sym} 570 -170 0 1 {name=l23 lab=bb_qn}
C {devices/lab_pin.sym} 570 -200 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=M7 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -230 0 1 {name=l25 lab=swp}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l26 lab=lo_qn}
C {devices/lab_pin.sym} 720 -170 0 1 {name=l27 lab=bb_qn}
C {devices/lab_pin.sym} 720 -200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 850 -200 0 0 {name=M8 W=40 L=0.15 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 870 -230 0 1 {name=l29 lab=swn}
C {devices/lab_pin.sym} 830 -200 0 0 {name=l30 lab=lo_qn}
C {devices/lab_pin.sym} 870 -170 0 1 {name=l31 lab=bb_qp}
C {devices/lab_pin.sym} 870 -200 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 80 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -200 50 0 0 {name=l33 lab=rf_p}
C {devices/lab_pin.sym} -200 110 0 0 {name=l34 lab=swp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -120 80 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -120 50 0 0 {name=l35 lab=rf_p}
C {devices/lab_pin.sym} -120 110 0 0 {name=l36 lab=swp}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 80 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -40 50 0 0 {name=l37 lab=rf_p}
C {devices/lab_pin.sym} -40 110 0 0 {name=l38 lab=swp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 80 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 50 0 0 {name=l39 lab=rf_n}
C {devices/lab_pin.sym} 40 110 0 0 {name=l40 lab=swn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 80 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 50 0 0 {name=l41 lab=rf_n}
C {devices/lab_pin.sym} 120 110 0 0 {name=l42 lab=swn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 80 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 50 0 0 {name=l43 lab=rf_n}
C {devices/lab_pin.sym} 200 110 0 0 {name=l44 lab=swn}
