v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -1800 -1040 0 0 0.3 0.3 {}
C {devices/ipin.sym} -1800 -980 0 0 {name=p1 lab=code[5:0]}
C {devices/ipin.sym} -1800 -940 0 0 {name=p2 lab=half}
C {devices/iopin.sym} -1800 -900 0 0 {name=p3 lab=out_p}
C {devices/iopin.sym} -1800 -860 0 0 {name=p4 lab=out_n}
C {devices/iopin.sym} -1800 -820 0 0 {name=p5 lab=ibias}
C {devices/ipin.sym} -1800 -780 0 0 {name=p6 lab=en}
C {devices/iopin.sym} -1800 -740 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -1800 -700 0 0 {name=p8 lab=vss}

T {INPUT INVERTERS} -1400 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -800 0 0 {name=MI5P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 -830 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -1420 -800 0 0 {name=l2 lab=code[5]}
C {devices/lab_pin.sym} -1380 -770 0 1 {name=l3 lab=c5_b}
C {devices/lab_pin.sym} -1380 -800 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -680 0 0 {name=MI5N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 -710 0 1 {name=l5 lab=c5_b}
C {devices/lab_pin.sym} -1420 -680 0 0 {name=l6 lab=code[5]}
C {devices/lab_pin.sym} -1380 -650 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -1380 -680 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -500 0 0 {name=MJ5P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 -530 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -1420 -500 0 0 {name=l10 lab=c5_b}
C {devices/lab_pin.sym} -1380 -470 0 1 {name=l11 lab=c5_on}
C {devices/lab_pin.sym} -1380 -500 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1400 -380 0 0 {name=MJ5N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 -410 0 1 {name=l13 lab=c5_on}
C {devices/lab_pin.sym} -1420 -380 0 0 {name=l14 lab=c5_b}
C {devices/lab_pin.sym} -1380 -350 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -1380 -380 0 1 {name=l16 lab=vss}
T {bit 5 drivers} -1360 -860 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -1200 -800 0 0 {name=MI4P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 -830 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -1220 -800 0 0 {name=l18 lab=code[4]}
C {devices/lab_pin.sym} -1180 -770 0 1 {name=l19 lab=c4_b}
C {devices/lab_pin.sym} -1180 -800 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -680 0 0 {name=MI4N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 -710 0 1 {name=l21 lab=c4_b}
C {devices/lab_pin.sym} -1220 -680 0 0 {name=l22 lab=code[4]}
C {devices/lab_pin.sym} -1180 -650 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -1180 -680 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1200 -500 0 0 {name=MJ4P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 -530 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} -1220 -500 0 0 {name=l26 lab=c4_b}
C {devices/lab_pin.sym} -1180 -470 0 1 {name=l27 lab=c4_on}
C {devices/lab_pin.sym} -1180 -500 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1200 -380 0 0 {name=MJ4N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 -410 0 1 {name=l29 lab=c4_on}
C {devices/lab_pin.sym} -1220 -380 0 0 {name=l30 lab=c4_b}
C {devices/lab_pin.sym} -1180 -350 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} -1180 -380 0 1 {name=l32 lab=vss}
T {bit 4 drivers} -1160 -860 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -1000 -800 0 0 {name=MI3P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -830 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -1020 -800 0 0 {name=l34 lab=code[3]}
C {devices/lab_pin.sym} -980 -770 0 1 {name=l35 lab=c3_b}
C {devices/lab_pin.sym} -980 -800 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -680 0 0 {name=MI3N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -710 0 1 {name=l37 lab=c3_b}
C {devices/lab_pin.sym} -1020 -680 0 0 {name=l38 lab=code[3]}
C {devices/lab_pin.sym} -980 -650 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} -980 -680 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -1000 -500 0 0 {name=MJ3P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -530 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -1020 -500 0 0 {name=l42 lab=c3_b}
C {devices/lab_pin.sym} -980 -470 0 1 {name=l43 lab=c3_on}
C {devices/lab_pin.sym} -980 -500 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -1000 -380 0 0 {name=MJ3N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -410 0 1 {name=l45 lab=c3_on}
C {devices/lab_pin.sym} -1020 -380 0 0 {name=l46 lab=c3_b}
C {devices/lab_pin.sym} -980 -350 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} -980 -380 0 1 {name=l48 lab=vss}
T {bit 3 drivers} -960 -860 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -800 -800 0 0 {name=MI2P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -830 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} -820 -800 0 0 {name=l50 lab=code[2]}
C {devices/lab_pin.sym} -780 -770 0 1 {name=l51 lab=c2_b}
C {devices/lab_pin.sym} -780 -800 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -800 -680 0 0 {name=MI2N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -710 0 1 {name=l53 lab=c2_b}
C {devices/lab_pin.sym} -820 -680 0 0 {name=l54 lab=code[2]}
C {devices/lab_pin.sym} -780 -650 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} -780 -680 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -800 -500 0 0 {name=MJ2P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -530 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} -820 -500 0 0 {name=l58 lab=c2_b}
C {devices/lab_pin.sym} -780 -470 0 1 {name=l59 lab=c2_on}
C {devices/lab_pin.sym} -780 -500 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -800 -380 0 0 {name=MJ2N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -410 0 1 {name=l61 lab=c2_on}
C {devices/lab_pin.sym} -820 -380 0 0 {name=l62 lab=c2_b}
C {devices/lab_pin.sym} -780 -350 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} -780 -380 0 1 {name=l64 lab=vss}
T {bit 2 drivers} -760 -860 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -600 -800 0 0 {name=MI1P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -830 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} -620 -800 0 0 {name=l66 lab=code[1]}
C {devices/lab_pin.sym} -580 -770 0 1 {name=l67 lab=c1_b}
C {devices/lab_pin.sym} -580 -800 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 -680 0 0 {name=MI1N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -710 0 1 {name=l69 lab=c1_b}
C {devices/lab_pin.sym} -620 -680 0 0 {name=l70 lab=code[1]}
C {devices/lab_pin.sym} -580 -650 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} -580 -680 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -600 -500 0 0 {name=MJ1P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -530 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} -620 -500 0 0 {name=l74 lab=c1_b}
C {devices/lab_pin.sym} -580 -470 0 1 {name=l75 lab=c1_on}
C {devices/lab_pin.sym} -580 -500 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 -380 0 0 {name=MJ1N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -410 0 1 {name=l77 lab=c1_on}
C {devices/lab_pin.sym} -620 -380 0 0 {name=l78 lab=c1_b}
C {devices/lab_pin.sym} -580 -350 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} -580 -380 0 1 {name=l80 lab=vss}
T {bit 1 drivers} -560 -860 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -400 -800 0 0 {name=MI0P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -830 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} -420 -800 0 0 {name=l82 lab=code[0]}
C {devices/lab_pin.sym} -380 -770 0 1 {name=l83 lab=c0_b}
C {devices/lab_pin.sym} -380 -800 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -680 0 0 {name=MI0N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -710 0 1 {name=l85 lab=c0_b}
C {devices/lab_pin.sym} -420 -680 0 0 {name=l86 lab=code[0]}
C {devices/lab_pin.sym} -380 -650 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} -380 -680 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 -500 0 0 {name=MJ0P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -530 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} -420 -500 0 0 {name=l90 lab=c0_b}
C {devices/lab_pin.sym} -380 -470 0 1 {name=l91 lab=c0_on}
C {devices/lab_pin.sym} -380 -500 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 -380 0 0 {name=MJ0N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -410 0 1 {name=l93 lab=c0_on}
C {devices/lab_pin.sym} -420 -380 0 0 {name=l94 lab=c0_b}
C {devices/lab_pin.sym} -380 -350 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} -380 -380 0 1 {name=l96 lab=vss}
T {bit 0 drivers} -360 -860 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -200 -800 0 0 {name=MIHP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -830 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} -220 -800 0 0 {name=l98 lab=half}
C {devices/lab_pin.sym} -180 -770 0 1 {name=l99 lab=half_b}
C {devices/lab_pin.sym} -180 -800 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 -680 0 0 {name=MIHN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -710 0 1 {name=l101 lab=half_b}
C {devices/lab_pin.sym} -220 -680 0 0 {name=l102 lab=half}
C {devices/lab_pin.sym} -180 -650 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} -180 -680 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -200 -500 0 0 {name=MJHP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -530 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} -220 -500 0 0 {name=l106 lab=half_b}
C {devices/lab_pin.sym} -180 -470 0 1 {name=l107 lab=half_on}
C {devices/lab_pin.sym} -180 -500 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -200 -380 0 0 {name=MJHN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -410 0 1 {name=l109 lab=half_on}
C {devices/lab_pin.sym} -220 -380 0 0 {name=l110 lab=half_b}
C {devices/lab_pin.sym} -180 -350 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} -180 -380 0 1 {name=l112 lab=vss}
T {half unit drivers} -160 -860 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 -800 0 0 {name=MIEP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l114 lab=en}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l115 lab=en_b}
C {devices/lab_pin.sym} 20 -800 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -680 0 0 {name=MIEN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l117 lab=en_b}
C {devices/lab_pin.sym} -20 -680 0 0 {name=l118 lab=en}
C {devices/lab_pin.sym} 20 -650 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 20 -680 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -500 0 0 {name=MJEP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l122 lab=en_b}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l123 lab=en_on}
C {devices/lab_pin.sym} 20 -500 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -380 0 0 {name=MJEN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -410 0 1 {name=l125 lab=en_on}
C {devices/lab_pin.sym} -20 -380 0 0 {name=l126 lab=en_b}
C {devices/lab_pin.sym} 20 -350 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 20 -380 0 1 {name=l128 lab=vss}
T {enable drivers} 40 -860 0 0 0.2 0.2 {}

T {BIAS AND COMMON-MODE SINKS} -1400 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 -200 0 0 {name=MD L=12 W=128 nf=64 mult=1 ad=18.56 as=19.14 pd=146.56 ps=151.14 nrd=0.0023 nrs=0.0023 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 -230 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} -1420 -200 0 0 {name=l130 lab=ibias}
C {devices/lab_pin.sym} -1380 -170 0 1 {name=l131 lab=ibias}
C {devices/lab_pin.sym} -1380 -200 0 1 {name=l132 lab=vdd}
T {16 units: 10 uA sets a 0.625 uA unit, LSB 3.1 mV for range margin} -1360 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -1200 -200 0 0 {name=MPU L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 -230 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} -1220 -200 0 0 {name=l134 lab=en_on}
C {devices/lab_pin.sym} -1180 -170 0 1 {name=l135 lab=ibias}
C {devices/lab_pin.sym} -1180 -200 0 1 {name=l136 lab=vdd}
T {units off when disabled} -1160 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -1000 -200 0 0 {name=MCMP L=12 W=72 nf=36 mult=1 ad=10.44 as=11.02 pd=82.44 ps=87.02 nrd=0.004 nrs=0.004 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 -230 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} -1020 -200 0 0 {name=l138 lab=ibias}
C {devices/lab_pin.sym} -980 -170 0 1 {name=l139 lab=sink_g}
C {devices/lab_pin.sym} -980 -200 0 1 {name=l140 lab=vdd}
T {9 units for the sinks} -960 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} -800 -200 0 0 {name=MNREF L=2 W=9 nf=4 mult=1 ad=1.305 as=1.9575 pd=10.16 ps=15.24 nrd=0.032 nrs=0.032 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 -230 0 1 {name=l141 lab=sink_g}
C {devices/lab_pin.sym} -820 -200 0 0 {name=l142 lab=sink_g}
C {devices/lab_pin.sym} -780 -170 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} -780 -200 0 1 {name=l144 lab=vss}
T {4 fingers of 2.25 um} -760 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} -600 -200 0 0 {name=MNPD L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 -230 0 1 {name=l145 lab=sink_g}
C {devices/lab_pin.sym} -620 -200 0 0 {name=l146 lab=en_b}
C {devices/lab_pin.sym} -580 -170 0 1 {name=l147 lab=vss}
C {devices/lab_pin.sym} -580 -200 0 1 {name=l148 lab=vss}
T {sinks off when disabled} -560 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} -400 -200 0 0 {name=MSKP L=2 W=31.5 nf=14 mult=1 ad=4.5675 as=5.22 pd=35.56 ps=40.64 nrd=0.0092 nrs=0.0092 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 -230 0 1 {name=l149 lab=out_p}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l150 lab=sink_g}
C {devices/lab_pin.sym} -380 -170 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} -380 -200 0 1 {name=l152 lab=vss}
T {31.5 units, saturated at 0.25 V} -360 -260 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} -200 -200 0 0 {name=MSKN L=2 W=31.5 nf=14 mult=1 ad=4.5675 as=5.22 pd=35.56 ps=40.64 nrd=0.0092 nrs=0.0092 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l153 lab=out_n}
C {devices/lab_pin.sym} -220 -200 0 0 {name=l154 lab=sink_g}
C {devices/lab_pin.sym} -180 -170 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} -180 -200 0 1 {name=l156 lab=vss}
T {matches MSKP} -160 -260 0 0 0.2 0.2 {}

T {UNIT SOURCES} -1400 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 100 0 0 {name=MU5 L=12 W=256 nf=128 mult=1 ad=37.12 as=37.7 pd=293.12 ps=297.7 nrd=0.0011 nrs=0.0011 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 70 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} -1420 100 0 0 {name=l158 lab=ibias}
C {devices/lab_pin.sym} -1380 130 0 1 {name=l159 lab=src5}
C {devices/lab_pin.sym} -1380 100 0 1 {name=l160 lab=vdd}
T {32 units} -1360 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -1200 100 0 0 {name=MU4 L=12 W=128 nf=64 mult=1 ad=18.56 as=19.14 pd=146.56 ps=151.14 nrd=0.0023 nrs=0.0023 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 70 0 1 {name=l161 lab=vdd}
C {devices/lab_pin.sym} -1220 100 0 0 {name=l162 lab=ibias}
C {devices/lab_pin.sym} -1180 130 0 1 {name=l163 lab=src4}
C {devices/lab_pin.sym} -1180 100 0 1 {name=l164 lab=vdd}
T {16 units} -1160 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -1000 100 0 0 {name=MU3 L=12 W=64 nf=32 mult=1 ad=9.28 as=9.86 pd=73.28 ps=77.86 nrd=0.0045 nrs=0.0045 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 70 0 1 {name=l165 lab=vdd}
C {devices/lab_pin.sym} -1020 100 0 0 {name=l166 lab=ibias}
C {devices/lab_pin.sym} -980 130 0 1 {name=l167 lab=src3}
C {devices/lab_pin.sym} -980 100 0 1 {name=l168 lab=vdd}
T {8 units} -960 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -800 100 0 0 {name=MU2 L=12 W=32 nf=16 mult=1 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 70 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} -820 100 0 0 {name=l170 lab=ibias}
C {devices/lab_pin.sym} -780 130 0 1 {name=l171 lab=src2}
C {devices/lab_pin.sym} -780 100 0 1 {name=l172 lab=vdd}
T {4 units} -760 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -600 100 0 0 {name=MU1 L=12 W=16 nf=8 mult=1 ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 70 0 1 {name=l173 lab=vdd}
C {devices/lab_pin.sym} -620 100 0 0 {name=l174 lab=ibias}
C {devices/lab_pin.sym} -580 130 0 1 {name=l175 lab=src1}
C {devices/lab_pin.sym} -580 100 0 1 {name=l176 lab=vdd}
T {2 units} -560 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -400 100 0 0 {name=MU0 L=12 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 70 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} -420 100 0 0 {name=l178 lab=ibias}
C {devices/lab_pin.sym} -380 130 0 1 {name=l179 lab=src0}
C {devices/lab_pin.sym} -380 100 0 1 {name=l180 lab=vdd}
T {unit: 0.625 uA, 96 um2 for 0.7% sigma; W of 7 um or more keeps every bit in one model bin} -360 40 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -200 100 0 0 {name=MUH L=12 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 70 0 1 {name=l181 lab=vdd}
C {devices/lab_pin.sym} -220 100 0 0 {name=l182 lab=ibias}
C {devices/lab_pin.sym} -180 130 0 1 {name=l183 lab=src_half}
C {devices/lab_pin.sym} -180 100 0 1 {name=l184 lab=vdd}
T {one unit into one side is half an LSB} -160 40 0 0 0.2 0.2 {}

T {STEERING SWITCHES} -1400 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 300 0 0 {name=MS5P L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 270 0 1 {name=l185 lab=src5}
C {devices/lab_pin.sym} -1420 300 0 0 {name=l186 lab=c5_b}
C {devices/lab_pin.sym} -1380 330 0 1 {name=l187 lab=out_p}
C {devices/lab_pin.sym} -1380 300 0 1 {name=l188 lab=vdd}
T {18 uA} -1360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1400 500 0 0 {name=MS5N L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1380 470 0 1 {name=l189 lab=src5}
C {devices/lab_pin.sym} -1420 500 0 0 {name=l190 lab=c5_on}
C {devices/lab_pin.sym} -1380 530 0 1 {name=l191 lab=out_n}
C {devices/lab_pin.sym} -1380 500 0 1 {name=l192 lab=vdd}
T {matches MS5P} -1360 440 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -1200 300 0 0 {name=MS4P L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 270 0 1 {name=l193 lab=src4}
C {devices/lab_pin.sym} -1220 300 0 0 {name=l194 lab=c4_b}
C {devices/lab_pin.sym} -1180 330 0 1 {name=l195 lab=out_p}
C {devices/lab_pin.sym} -1180 300 0 1 {name=l196 lab=vdd}
T {9 uA} -1160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1200 500 0 0 {name=MS4N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1180 470 0 1 {name=l197 lab=src4}
C {devices/lab_pin.sym} -1220 500 0 0 {name=l198 lab=c4_on}
C {devices/lab_pin.sym} -1180 530 0 1 {name=l199 lab=out_n}
C {devices/lab_pin.sym} -1180 500 0 1 {name=l200 lab=vdd}
T {matches MS4P} -1160 440 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -1000 300 0 0 {name=MS3P L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 270 0 1 {name=l201 lab=src3}
C {devices/lab_pin.sym} -1020 300 0 0 {name=l202 lab=c3_b}
C {devices/lab_pin.sym} -980 330 0 1 {name=l203 lab=out_p}
C {devices/lab_pin.sym} -980 300 0 1 {name=l204 lab=vdd}
T {minimum} -960 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -1000 500 0 0 {name=MS3N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -980 470 0 1 {name=l205 lab=src3}
C {devices/lab_pin.sym} -1020 500 0 0 {name=l206 lab=c3_on}
C {devices/lab_pin.sym} -980 530 0 1 {name=l207 lab=out_n}
C {devices/lab_pin.sym} -980 500 0 1 {name=l208 lab=vdd}
T {minimum} -960 440 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -800 300 0 0 {name=MS2P L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 270 0 1 {name=l209 lab=src2}
C {devices/lab_pin.sym} -820 300 0 0 {name=l210 lab=c2_b}
C {devices/lab_pin.sym} -780 330 0 1 {name=l211 lab=out_p}
C {devices/lab_pin.sym} -780 300 0 1 {name=l212 lab=vdd}
T {minimum} -760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -800 500 0 0 {name=MS2N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -780 470 0 1 {name=l213 lab=src2}
C {devices/lab_pin.sym} -820 500 0 0 {name=l214 lab=c2_on}
C {devices/lab_pin.sym} -780 530 0 1 {name=l215 lab=out_n}
C {devices/lab_pin.sym} -780 500 0 1 {name=l216 lab=vdd}
T {minimum} -760 440 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -600 300 0 0 {name=MS1P L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 270 0 1 {name=l217 lab=src1}
C {devices/lab_pin.sym} -620 300 0 0 {name=l218 lab=c1_b}
C {devices/lab_pin.sym} -580 330 0 1 {name=l219 lab=out_p}
C {devices/lab_pin.sym} -580 300 0 1 {name=l220 lab=vdd}
T {minimum} -560 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 500 0 0 {name=MS1N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 470 0 1 {name=l221 lab=src1}
C {devices/lab_pin.sym} -620 500 0 0 {name=l222 lab=c1_on}
C {devices/lab_pin.sym} -580 530 0 1 {name=l223 lab=out_n}
C {devices/lab_pin.sym} -580 500 0 1 {name=l224 lab=vdd}
T {minimum} -560 440 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -400 300 0 0 {name=MS0P L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 270 0 1 {name=l225 lab=src0}
C {devices/lab_pin.sym} -420 300 0 0 {name=l226 lab=c0_b}
C {devices/lab_pin.sym} -380 330 0 1 {name=l227 lab=out_p}
C {devices/lab_pin.sym} -380 300 0 1 {name=l228 lab=vdd}
T {minimum} -360 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 500 0 0 {name=MS0N L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -380 470 0 1 {name=l229 lab=src0}
C {devices/lab_pin.sym} -420 500 0 0 {name=l230 lab=c0_on}
C {devices/lab_pin.sym} -380 530 0 1 {name=l231 lab=out_n}
C {devices/lab_pin.sym} -380 500 0 1 {name=l232 lab=vdd}
T {minimum} -360 440 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -200 300 0 0 {name=MSHN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 270 0 1 {name=l233 lab=src_half}
C {devices/lab_pin.sym} -220 300 0 0 {name=l234 lab=half_b}
C {devices/lab_pin.sym} -180 330 0 1 {name=l235 lab=out_n}
C {devices/lab_pin.sym} -180 300 0 1 {name=l236 lab=vdd}
T {half unit into out_n lowers the output} -160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 500 0 0 {name=MSHD L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -180 470 0 1 {name=l237 lab=src_half}
C {devices/lab_pin.sym} -220 500 0 0 {name=l238 lab=half_on}
C {devices/lab_pin.sym} -180 530 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} -180 500 0 1 {name=l240 lab=vdd}
T {dump to vss after the search} -160 440 0 0 0.2 0.2 {}
