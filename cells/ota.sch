v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE AND CLAMP RELEASE} 0 -120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=en_b}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {en input inverter} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l5 lab=en_b}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=en_b}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=en_on}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=vdd}
T {en buffer} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 170 0 1 {name=l13 lab=en_on}
C {devices/lab_pin.sym} 280 200 0 0 {name=l14 lab=en_b}
C {devices/lab_pin.sym} 320 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=en_on}
C {devices/lab_pin.sym} 620 30 0 1 {name=l19 lab=clamp}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 lab=vdd}
T {NAND: clamp until en and det} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l22 lab=det}
C {devices/lab_pin.sym} 920 30 0 1 {name=l23 lab=clamp}
C {devices/lab_pin.sym} 920 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 1 {name=l25 lab=clamp}
C {devices/lab_pin.sym} 580 200 0 0 {name=l26 lab=en_on}
C {devices/lab_pin.sym} 620 230 0 1 {name=l27 lab=nand_mid}
C {devices/lab_pin.sym} 620 200 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 170 0 1 {name=l29 lab=nand_mid}
C {devices/lab_pin.sym} 880 200 0 0 {name=l30 lab=det}
C {devices/lab_pin.sym} 920 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 200 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M36 W=20 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l34 lab=ibias}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l35 lab=det}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l36 lab=vdd}
T {bias-up detector, 20 uA copy} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M37 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l37 lab=det}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l40 lab=vss}
T {6 uA sink: trips near 1/3 of bias} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 200 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 170 0 1 {name=l41 lab=det}
C {devices/lab_pin.sym} 1400 230 0 1 {name=l42 lab=vss}
T {0.5 pF release delay} 1420 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=M38 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l43 lab=in_p}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l44 lab=clamp}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l46 lab=vss}
T {input clamp} 1740 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M39 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l47 lab=in_n}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l48 lab=clamp}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 200 0 0 {name=M40 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l51 lab=out_p}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l52 lab=clamp}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l54 lab=vss}
T {output clamp, sinks the 200 uA load} 1740 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=M41 W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l55 lab=out_n}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l56 lab=clamp}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l58 lab=vss}
T {BIAS LINES} 0 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=M9 W=10 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 470 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l60 lab=ibias}
C {devices/lab_pin.sym} 20 530 0 1 {name=l61 lab=ibias}
C {devices/lab_pin.sym} 20 500 0 1 {name=l62 lab=vdd}
T {ibias diode, 0.5 uA/sq for tail headroom} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 470 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 280 500 0 0 {name=l64 lab=en_on}
C {devices/lab_pin.sym} 320 530 0 1 {name=l65 lab=ibias}
C {devices/lab_pin.sym} 320 500 0 1 {name=l66 lab=vdd}
T {off pullup} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 500 0 0 {name=M26 W=20 L=0.5 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 470 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 580 500 0 0 {name=l68 lab=ibias}
C {devices/lab_pin.sym} 620 530 0 1 {name=l69 lab=nb}
C {devices/lab_pin.sym} 620 500 0 1 {name=l70 lab=vdd}
T {20 uA to nb} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M25 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 470 0 1 {name=l71 lab=nb}
C {devices/lab_pin.sym} 880 500 0 0 {name=l72 lab=nb}
C {devices/lab_pin.sym} 920 530 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 920 500 0 1 {name=l74 lab=vss}
T {nb diode} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M24 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l75 lab=pb2}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l76 lab=nb}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l78 lab=vss}
T {20 uA into pb2} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M27 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l79 lab=nb}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l80 lab=en_b}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l82 lab=vss}
T {off pulldown} 1540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=M22 W=5 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l84 lab=pb2}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l85 lab=pb2}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l86 lab=vdd}
T {pb2 diode, 2 uA/sq keeps stage-2 gates small} 1840 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 500 0 0 {name=M23 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l88 lab=en_on}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l89 lab=pb2}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l90 lab=vdd}
T {off pullup} 2140 440 0 0 0.2 0.2 {}
T {FIRST STAGE} 0 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M11 W=100 L=0.5 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad=14.5 as=15.95 pd=109.8 ps=120.78 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l92 lab=ibias}
C {devices/lab_pin.sym} 20 830 0 1 {name=l93 lab=tail}
C {devices/lab_pin.sym} 20 800 0 1 {name=l94 lab=vdd}
T {tail 100 uA, 0.25 V left at ss_cold} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=M12 W=200 L=0.5 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad=29 as=30.45 pd=215.8 ps=226.59 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 770 0 1 {name=l95 lab=tail}
C {devices/lab_pin.sym} 280 800 0 0 {name=l96 lab=in_p}
C {devices/lab_pin.sym} 320 830 0 1 {name=l97 lab=x_p}
C {devices/lab_pin.sym} 320 800 0 1 {name=l98 lab=tail}
T {0.125 uA/sq, well at source; 100 um2 for offset} 340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M13 W=200 L=0.5 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad=29 as=30.45 pd=215.8 ps=226.59 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 770 0 1 {name=l99 lab=tail}
C {devices/lab_pin.sym} 580 800 0 0 {name=l100 lab=in_n}
C {devices/lab_pin.sym} 620 830 0 1 {name=l101 lab=x_n}
C {devices/lab_pin.sym} 620 800 0 1 {name=l102 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=M16 W=10 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 770 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 880 800 0 0 {name=l104 lab=ibias}
C {devices/lab_pin.sym} 920 830 0 1 {name=l105 lab=x_p}
C {devices/lab_pin.sym} 920 800 0 1 {name=l106 lab=vdd}
T {10 uA keeper: lifts x with the pair off} 940 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M17 W=10 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l108 lab=ibias}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l109 lab=x_n}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1050 0 0 {name=M14 W=12 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1020 0 1 {name=l111 lab=x_p}
C {devices/lab_pin.sym} 280 1050 0 0 {name=l112 lab=cmfb}
C {devices/lab_pin.sym} 320 1080 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 320 1050 0 1 {name=l114 lab=vss}
T {CMFB load, 3x diode, 60 uA} 340 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1050 0 0 {name=M15 W=12 L=1 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1020 0 1 {name=l115 lab=x_n}
C {devices/lab_pin.sym} 580 1050 0 0 {name=l116 lab=cmfb}
C {devices/lab_pin.sym} 620 1080 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 620 1050 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1050 0 0 {name=M34 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1020 0 1 {name=l119 lab=x_p}
C {devices/lab_pin.sym} 880 1050 0 0 {name=l120 lab=en_b}
C {devices/lab_pin.sym} 920 1080 0 1 {name=l121 lab=vss}
C {devices/lab_pin.sym} 920 1050 0 1 {name=l122 lab=vss}
T {off pulldown} 940 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1050 0 0 {name=M35 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1020 0 1 {name=l123 lab=x_n}
C {devices/lab_pin.sym} 1180 1050 0 0 {name=l124 lab=en_b}
C {devices/lab_pin.sym} 1220 1080 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 1220 1050 0 1 {name=l126 lab=vss}
T {SECOND STAGE AND COMPENSATION} 0 1230 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1350 0 0 {name=M20 W=50 L=0.5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad=8.7 as=8.7 pd=61.74 ps=61.74 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1320 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l128 lab=pb2}
C {devices/lab_pin.sym} 20 1380 0 1 {name=l129 lab=out_p}
C {devices/lab_pin.sym} 20 1350 0 1 {name=l130 lab=vdd}
T {200 uA source} 40 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1350 0 0 {name=M21 W=50 L=0.5 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad=8.7 as=8.7 pd=61.74 ps=61.74 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1320 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 280 1350 0 0 {name=l132 lab=pb2}
C {devices/lab_pin.sym} 320 1380 0 1 {name=l133 lab=out_n}
C {devices/lab_pin.sym} 320 1350 0 1 {name=l134 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1550 0 0 {name=M18 W=100 L=0.5 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad=14.5 as=15.95 pd=109.8 ps=120.78 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1520 0 1 {name=l135 lab=out_p}
C {devices/lab_pin.sym} -20 1550 0 0 {name=l136 lab=x_p}
C {devices/lab_pin.sym} 20 1580 0 1 {name=l137 lab=vss}
C {devices/lab_pin.sym} 20 1550 0 1 {name=l138 lab=vss}
T {wide: saturated at 0.25 V drain} 40 1490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1550 0 0 {name=M19 W=100 L=0.5 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad=14.5 as=15.95 pd=109.8 ps=120.78 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1520 0 1 {name=l139 lab=out_n}
C {devices/lab_pin.sym} 280 1550 0 0 {name=l140 lab=x_n}
C {devices/lab_pin.sym} 320 1580 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 320 1550 0 1 {name=l142 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 1350 0 0 {name=R3 W=1.41 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1320 0 1 {name=l143 lab=x_p}
C {devices/lab_pin.sym} 600 1380 0 1 {name=l144 lab=z_p}
C {devices/lab_pin.sym} 580 1350 0 0 {name=l145 lab=vss}
T {Rz 0.5 k} 620 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 1350 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 1320 0 1 {name=l146 lab=z_p}
C {devices/lab_pin.sym} 750 1380 0 1 {name=l147 lab=out_p}
T {Cc 2 x 1.8 pF} 770 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1350 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1320 0 1 {name=l148 lab=z_p}
C {devices/lab_pin.sym} 900 1380 0 1 {name=l149 lab=out_p}
C {sky130_fd_pr/res_high_po.sym} 600 1550 0 0 {name=R4 W=1.41 L=1 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1520 0 1 {name=l150 lab=x_n}
C {devices/lab_pin.sym} 600 1580 0 1 {name=l151 lab=z_n}
C {devices/lab_pin.sym} 580 1550 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 750 1550 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 750 1520 0 1 {name=l153 lab=z_n}
C {devices/lab_pin.sym} 750 1580 0 1 {name=l154 lab=out_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1550 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 1520 0 1 {name=l155 lab=z_n}
C {devices/lab_pin.sym} 900 1580 0 1 {name=l156 lab=out_n}
T {CMFB} 0 1730 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 0 1850 0 0 {name=R1 W=0.35 L=49.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1820 0 1 {name=l157 lab=out_p}
C {devices/lab_pin.sym} 0 1880 0 1 {name=l158 lab=cm_sense}
C {devices/lab_pin.sym} -20 1850 0 0 {name=l159 lab=vss}
T {50 k sense, light next to Rf} 20 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 150 1850 0 0 {name=R2 W=0.35 L=49.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 150 1820 0 1 {name=l160 lab=out_n}
C {devices/lab_pin.sym} 150 1880 0 1 {name=l161 lab=cm_sense}
C {devices/lab_pin.sym} 130 1850 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1850 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1820 0 1 {name=l163 lab=out_p}
C {devices/lab_pin.sym} 300 1880 0 1 {name=l164 lab=cm_sense}
T {0.2 pF bypass: sense pole out of the loop} 320 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 1850 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 450 1820 0 1 {name=l165 lab=out_n}
C {devices/lab_pin.sym} 450 1880 0 1 {name=l166 lab=cm_sense}
C {sky130_fd_pr/pfet_01v8.sym} 700 1850 0 0 {name=M28 W=40 L=0.5 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad=5.8 as=7.25 pd=45.16 ps=56.45 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 1820 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 680 1850 0 0 {name=l168 lab=ibias}
C {devices/lab_pin.sym} 720 1880 0 1 {name=l169 lab=cm_tail}
C {devices/lab_pin.sym} 720 1850 0 1 {name=l170 lab=vdd}
T {CMFB tail 40 uA} 740 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1850 0 0 {name=M29 W=80 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad=11.6 as=13.05 pd=87.16 ps=98.05 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 1820 0 1 {name=l171 lab=cm_tail}
C {devices/lab_pin.sym} 980 1850 0 0 {name=l172 lab=cm_sense}
C {devices/lab_pin.sym} 1020 1880 0 1 {name=l173 lab=cmfb}
C {devices/lab_pin.sym} 1020 1850 0 1 {name=l174 lab=cm_tail}
T {sense side, main pair density} 1040 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1850 0 0 {name=M30 W=80 L=0.5 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad=11.6 as=13.05 pd=87.16 ps=98.05 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 1820 0 1 {name=l175 lab=cm_tail}
C {devices/lab_pin.sym} 1280 1850 0 0 {name=l176 lab=vcm}
C {devices/lab_pin.sym} 1320 1880 0 1 {name=l177 lab=cm_ref}
C {devices/lab_pin.sym} 1320 1850 0 1 {name=l178 lab=cm_tail}
T {vcm side} 1340 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2100 0 0 {name=M31 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 2070 0 1 {name=l179 lab=cmfb}
C {devices/lab_pin.sym} 980 2100 0 0 {name=l180 lab=cmfb}
C {devices/lab_pin.sym} 1020 2130 0 1 {name=l181 lab=vss}
C {devices/lab_pin.sym} 1020 2100 0 1 {name=l182 lab=vss}
T {diode: output high starves the loads} 1040 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2100 0 0 {name=M32 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 2070 0 1 {name=l183 lab=cm_ref}
C {devices/lab_pin.sym} 1280 2100 0 0 {name=l184 lab=cm_ref}
C {devices/lab_pin.sym} 1320 2130 0 1 {name=l185 lab=vss}
C {devices/lab_pin.sym} 1320 2100 0 1 {name=l186 lab=vss}
T {matching dummy load} 1340 2040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=M33 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 2070 0 1 {name=l187 lab=cmfb}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l188 lab=en_b}
C {devices/lab_pin.sym} 1620 2130 0 1 {name=l189 lab=vss}
C {devices/lab_pin.sym} 1620 2100 0 1 {name=l190 lab=vss}
T {off pulldown} 1640 2040 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=in_n}
C {devices/opin.sym} -400 80 0 0 {name=p3 lab=out_p}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=out_n}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=vcm}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=ibias}
C {devices/ipin.sym} -400 240 0 0 {name=p7 lab=en}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=vss}
