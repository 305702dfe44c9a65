v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE LOGIC} 0 -120 0 0 0.4 0.4 {}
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
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M5 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=lna_en}
C {devices/lab_pin.sym} 620 30 0 1 {name=l19 lab=lna_en_b}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 lab=vdd}
T {lna_en input inverter} 640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=M6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 170 0 1 {name=l21 lab=lna_en_b}
C {devices/lab_pin.sym} 580 200 0 0 {name=l22 lab=lna_en}
C {devices/lab_pin.sym} 620 230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=M7 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l26 lab=en_b}
C {devices/lab_pin.sym} 920 30 0 1 {name=l27 lab=nor_mid}
C {devices/lab_pin.sym} 920 0 0 1 {name=l28 lab=vdd}
T {NOR: lna_on = en and lna_en} 940 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M8 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l29 lab=nor_mid}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l30 lab=lna_en_b}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l31 lab=lna_on}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 200 0 0 {name=M9 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 170 0 1 {name=l33 lab=lna_on}
C {devices/lab_pin.sym} 880 200 0 0 {name=l34 lab=en_b}
C {devices/lab_pin.sym} 920 230 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 920 200 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M10 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l37 lab=lna_on}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l38 lab=lna_en_b}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=M11 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l42 lab=lna_on}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l43 lab=lna_off}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l44 lab=vdd}
T {lna_off driver} 1540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M12 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l45 lab=lna_off}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l46 lab=lna_on}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l48 lab=vss}
T {NMOS MIRROR} 0 380 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 500 0 0 {name=M13 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 470 0 1 {name=l49 lab=iref}
C {devices/lab_pin.sym} -20 500 0 0 {name=l50 lab=iref}
C {devices/lab_pin.sym} 20 530 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 20 500 0 1 {name=l52 lab=vss}
T {iref diode, stays on; 0.14 V overdrive} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 500 0 0 {name=M14 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 470 0 1 {name=l53 lab=iref}
C {devices/lab_pin.sym} 280 500 0 0 {name=l54 lab=en_on}
C {devices/lab_pin.sym} 320 530 0 1 {name=l55 lab=ngate}
C {devices/lab_pin.sym} 320 500 0 1 {name=l56 lab=vss}
T {gate-line switch, no DC} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=M15 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 470 0 1 {name=l57 lab=ngate}
C {devices/lab_pin.sym} 580 500 0 0 {name=l58 lab=en_b}
C {devices/lab_pin.sym} 620 530 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 620 500 0 1 {name=l60 lab=vss}
T {gate-line pulldown} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=M16 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 470 0 1 {name=l61 lab=ib_ota}
C {devices/lab_pin.sym} 880 500 0 0 {name=l62 lab=ngate}
C {devices/lab_pin.sym} 920 530 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 920 500 0 1 {name=l64 lab=vss}
T {1:1, 10 uA; L=1 for rout} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=M17 W=12 L=1 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l65 lab=ib_dac}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l66 lab=ngate}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l68 lab=vss}
T {1:3, 30 uA: slews the DAC gate line in 0.3 us} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M18 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l69 lab=ib_comp}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l70 lab=ngate}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l72 lab=vss}
T {1:1, 10 uA} 1540 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=M19 W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l73 lab=pgate}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l74 lab=ngate}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l76 lab=vss}
T {feeds PMOS mirror} 1840 440 0 0 0.2 0.2 {}
T {PMOS MIRROR} 0 680 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M20 W=16 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l78 lab=pgate}
C {devices/lab_pin.sym} 20 830 0 1 {name=l79 lab=pgate}
C {devices/lab_pin.sym} 20 800 0 1 {name=l80 lab=vdd}
T {W/L 16: drain above 0.35 V at ss_cold} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=M21 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 770 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 280 800 0 0 {name=l82 lab=en_on}
C {devices/lab_pin.sym} 320 830 0 1 {name=l83 lab=pgate}
C {devices/lab_pin.sym} 320 800 0 1 {name=l84 lab=vdd}
T {gate-line pullup} 340 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M22 W=128 L=1 nf=16 mult=1 model=pfet_01v8 spiceprefix=X
ad=18.56 as=20.88 pd=132.64 ps=149.22 nrd=0.0023 nrs=0.0023 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 770 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 580 800 0 0 {name=l86 lab=pgate}
C {devices/lab_pin.sym} 620 830 0 1 {name=l87 lab=vcm}
C {devices/lab_pin.sym} 620 800 0 1 {name=l88 lab=vdd}
T {vcm, 80 uA, eight W=16 units} 640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=M23 W=16 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 770 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 880 800 0 0 {name=l90 lab=pgate}
C {devices/lab_pin.sym} 920 830 0 1 {name=l91 lab=vg_lna}
C {devices/lab_pin.sym} 920 800 0 1 {name=l92 lab=vdd}
T {vg_lna 1 of 4, 40 uA} 940 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=M24 W=16 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l94 lab=pgate}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l95 lab=vg_lna}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l96 lab=vdd}
T {vg_lna 2 of 4} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=M25 W=16 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l98 lab=pgate}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l99 lab=vg_lna}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l100 lab=vdd}
T {vg_lna 3 of 4} 1540 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 800 0 0 {name=M26 W=16 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l102 lab=pgate}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l103 lab=vg_lna}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l104 lab=vdd}
T {vg_lna 4 of 4} 1840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 800 0 0 {name=M27 W=16 L=1 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.018 nrs=0.018 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 770 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2080 800 0 0 {name=l106 lab=pgate}
C {devices/lab_pin.sym} 2120 830 0 1 {name=l107 lab=vcas}
C {devices/lab_pin.sym} 2120 800 0 1 {name=l108 lab=vdd}
T {vcas, 10 uA} 2140 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 800 0 0 {name=M28 W=48 L=1 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad=6.96 as=9.28 pd=49.74 ps=66.32 nrd=0.006 nrs=0.006 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 770 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 2380 800 0 0 {name=l110 lab=pgate}
C {devices/lab_pin.sym} 2420 830 0 1 {name=l111 lab=vb_cs}
C {devices/lab_pin.sym} 2420 800 0 1 {name=l112 lab=vdd}
T {vb_cs, 30 uA: settles the aux gates within 0.3 us of lna_en} 2440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2700 800 0 0 {name=M29 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 770 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 2680 800 0 0 {name=l114 lab=en_b}
C {devices/lab_pin.sym} 2720 830 0 1 {name=l115 lab=cd_top}
C {devices/lab_pin.sym} 2720 800 0 1 {name=l116 lab=vdd}
T {vb_cd supply switch, open in power-down} 2740 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2700 920 0 0 {name=R2 W=0.35 L=4 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2700 890 0 1 {name=l174 lab=cd_top}
C {devices/lab_pin.sym} 2700 950 0 1 {name=l175 lab=vb_cd}
C {devices/lab_pin.sym} 2680 920 0 0 {name=l176 lab=vss}
T {4 k at 30 uA: vb_cd 0.12 V below VDD at every corner, since the current follows 1/R} 2720 880 0 0 0.2 0.2 {}
T {VCM} 600 980 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 600 1100 0 0 {name=R1 W=0.35 L=24.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 1070 0 1 {name=l117 lab=vcm}
C {devices/lab_pin.sym} 600 1130 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 580 1100 0 0 {name=l119 lab=vss}
T {25 k = 120 k reference / 4.8} 620 1040 0 0 0.2 0.2 {}
T {R1 and R3 to R9 in parallel, 3.1 k: q_term's 29 pF on vcm then charges with a 0.1 us time constant} 0 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 1100 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 760 1070 0 1 {name=l120 lab=vcm}
C {devices/lab_pin.sym} 760 1130 0 1 {name=l121 lab=vss}
T {1.8 pF at the CMFB gate} 780 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1100 0 0 {name=R3 W=0.35 L=24.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 1070 0 1 {name=l185 lab=vcm}
C {devices/lab_pin.sym} 0 1130 0 1 {name=l186 lab=vss}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l187 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 80 1100 0 0 {name=R4 W=0.35 L=24.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 80 1070 0 1 {name=l188 lab=vcm}
C {devices/lab_pin.sym} 80 1130 0 1 {name=l189 lab=vss}
C {devices/lab_pin.sym} 60 1100 0 0 {name=l190 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 160 1100 0 0 {name=R5 W=0.35 L=24.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 1070 0 1 {name=l191 lab=vcm}
C {devices/lab_pin.sym} 160 1130 0 1 {name=l192 lab=vss}
C {devices/lab_pin.sym} 140 1100 0 0 {name=l193 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 240 1100 0 0 {name=R6 W=0.35 L=24.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 1070 0 1 {name=l194 lab=vcm}
C {devices/lab_pin.sym} 240 1130 0 1 {name=l195 lab=vss}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l196 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 320 1100 0 0 {name=R7 W=0.35 L=24.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l197 lab=vcm}
C {devices/lab_pin.sym} 320 1130 0 1 {name=l198 lab=vss}
C {devices/lab_pin.sym} 300 1100 0 0 {name=l199 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 1100 0 0 {name=R8 W=0.35 L=24.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1070 0 1 {name=l200 lab=vcm}
C {devices/lab_pin.sym} 400 1130 0 1 {name=l201 lab=vss}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l202 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 1100 0 0 {name=R9 W=0.35 L=24.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 480 1070 0 1 {name=l203 lab=vcm}
C {devices/lab_pin.sym} 480 1130 0 1 {name=l204 lab=vss}
C {devices/lab_pin.sym} 460 1100 0 0 {name=l205 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=M30 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l122 lab=vcm}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l123 lab=en_b}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l125 lab=vss}
T {vcm pulldown} 640 1240 0 0 0.2 0.2 {}
T {VG_LNA} 900 980 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=M31 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l126 lab=vg_lna}
C {devices/lab_pin.sym} 880 1100 0 0 {name=l127 lab=vg_lna}
C {devices/lab_pin.sym} 920 1130 0 1 {name=l128 lab=vss}
C {devices/lab_pin.sym} 920 1100 0 1 {name=l129 lab=vss}
T {LNA replica, 20 uA/um} 940 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 1100 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1060 1070 0 1 {name=l130 lab=vg_lna}
C {devices/lab_pin.sym} 1060 1130 0 1 {name=l131 lab=vss}
T {9 pF with C6 to C9: the secondary's centre tap is the common-mode return of the aux injection,
and without it the CS part turns by about 30 degrees between the two halves} 1080 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1100 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1160 1070 0 1 {name=l177 lab=vg_lna}
C {devices/lab_pin.sym} 1160 1130 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 1100 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 1070 0 1 {name=l179 lab=vg_lna}
C {devices/lab_pin.sym} 1260 1130 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 1100 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 1070 0 1 {name=l181 lab=vg_lna}
C {devices/lab_pin.sym} 1360 1130 0 1 {name=l182 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1460 1100 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1460 1070 0 1 {name=l183 lab=vg_lna}
C {devices/lab_pin.sym} 1460 1130 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 1300 0 0 {name=M32 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l132 lab=vg_lna}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l133 lab=en_b}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l135 lab=vss}
T {sinks the 40 uA in power-down} 940 1240 0 0 0.2 0.2 {}
T {VCAS} 2100 980 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1100 0 0 {name=M33 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1070 0 1 {name=l136 lab=vcas}
C {devices/lab_pin.sym} 2080 1100 0 0 {name=l137 lab=vcas}
C {devices/lab_pin.sym} 2120 1130 0 1 {name=l138 lab=vcas_mid}
C {devices/lab_pin.sym} 2120 1100 0 1 {name=l139 lab=vss}
T {W=10 for 1.3 V at tt; W=1 gives 1.68 V} 2140 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1300 0 0 {name=M34 W=10 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1270 0 1 {name=l140 lab=vcas_mid}
C {devices/lab_pin.sym} 2080 1300 0 0 {name=l141 lab=vcas_mid}
C {devices/lab_pin.sym} 2120 1330 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 2120 1300 0 1 {name=l143 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 1100 0 0 {name=C3 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2260 1070 0 1 {name=l144 lab=vcas}
C {devices/lab_pin.sym} 2260 1130 0 1 {name=l145 lab=vss}
T {0.5 pF, slews in 65 ns} 2280 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1500 0 0 {name=M35 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 1470 0 1 {name=l146 lab=vcas}
C {devices/lab_pin.sym} 2080 1500 0 0 {name=l147 lab=lna_off}
C {devices/lab_pin.sym} 2120 1530 0 1 {name=l148 lab=vss}
C {devices/lab_pin.sym} 2120 1500 0 1 {name=l149 lab=vss}
T {vcas pulldown} 2140 1440 0 0 0.2 0.2 {}
T {VB_CS} 2400 980 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1100 0 0 {name=M36 W=7 L=0.15 nf=7 mult=1 model=nfet_01v8 spiceprefix=X
ad=1.16 as=1.16 pd=10.32 ps=10.32 nrd=0.041 nrs=0.041 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1070 0 1 {name=l150 lab=vb_cs}
C {devices/lab_pin.sym} 2380 1100 0 0 {name=l151 lab=vb_cs}
C {devices/lab_pin.sym} 2420 1130 0 1 {name=l152 lab=vss}
C {devices/lab_pin.sym} 2420 1100 0 1 {name=l153 lab=vss}
T {aux CS replica, 4.3 uA/um at 30 uA, 1 um fingers} 2440 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2560 1100 0 0 {name=C4 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2560 1070 0 1 {name=l154 lab=vb_cs}
C {devices/lab_pin.sym} 2560 1130 0 1 {name=l155 lab=vss}
T {0.5 pF} 2580 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1300 0 0 {name=M37 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2420 1270 0 1 {name=l156 lab=vb_cs}
C {devices/lab_pin.sym} 2380 1300 0 0 {name=l157 lab=en_b}
C {devices/lab_pin.sym} 2420 1330 0 1 {name=l158 lab=vss}
C {devices/lab_pin.sym} 2420 1300 0 1 {name=l159 lab=vss}
T {vb_cs pulldown in power-down} 2440 1240 0 0 0.2 0.2 {}
T {VB_CD} 2700 980 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1100 0 0 {name=M38 W=12 L=1 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 1070 0 1 {name=l160 lab=vb_cd}
C {devices/lab_pin.sym} 2680 1100 0 0 {name=l161 lab=ngate}
C {devices/lab_pin.sym} 2720 1130 0 1 {name=l162 lab=vss}
C {devices/lab_pin.sym} 2720 1100 0 1 {name=l163 lab=vss}
T {30 uA sink, as ib_dac} 2740 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2860 1100 0 0 {name=C5 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2860 1070 0 1 {name=l168 lab=vb_cd}
C {devices/lab_pin.sym} 2860 1130 0 1 {name=l169 lab=vss}
T {0.5 pF} 2880 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 1500 0 0 {name=M40 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2720 1470 0 1 {name=l170 lab=vb_cd}
C {devices/lab_pin.sym} 2680 1500 0 0 {name=l171 lab=en_b}
C {devices/lab_pin.sym} 2720 1530 0 1 {name=l172 lab=vss}
C {devices/lab_pin.sym} 2720 1500 0 1 {name=l173 lab=vss}
T {vb_cd pulldown in power-down} 2740 1440 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=iref}
C {devices/ipin.sym} -400 40 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=lna_en}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=vcm}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=ib_ota}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=ib_dac}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=ib_comp}
C {devices/opin.sym} -400 280 0 0 {name=p8 lab=vg_lna}
C {devices/opin.sym} -400 320 0 0 {name=p9 lab=vcas}
C {devices/opin.sym} -400 360 0 0 {name=p10 lab=vb_cd}
C {devices/opin.sym} -400 400 0 0 {name=p11 lab=vb_cs}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=vss}
