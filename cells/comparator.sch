v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PORTS} -1000 -1040 0 0 0.3 0.3 {}
C {devices/ipin.sym} -1000 -980 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -1000 -940 0 0 {name=p2 lab=in_n}
C {devices/ipin.sym} -1000 -900 0 0 {name=p3 lab=strobe}
C {devices/opin.sym} -900 -980 0 0 {name=p4 lab=out}
C {devices/iopin.sym} -1000 -860 0 0 {name=p5 lab=ibias}
C {devices/ipin.sym} -1000 -820 0 0 {name=p6 lab=en}
C {devices/iopin.sym} -1000 -780 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -1000 -740 0 0 {name=p8 lab=vss}

T {INPUT INVERTERS} -1000 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 -560 0 0 {name=MEP1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 -590 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -920 -560 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} -880 -530 0 1 {name=l3 lab=en_b}
C {devices/lab_pin.sym} -880 -560 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -900 -440 0 0 {name=MEN1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 -470 0 1 {name=l5 lab=en_b}
C {devices/lab_pin.sym} -920 -440 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} -880 -410 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -880 -440 0 1 {name=l8 lab=vss}
T {enable buffer} -860 -620 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -700 -560 0 0 {name=MEP2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 -590 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -720 -560 0 0 {name=l10 lab=en_b}
C {devices/lab_pin.sym} -680 -530 0 1 {name=l11 lab=en_on}
C {devices/lab_pin.sym} -680 -560 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -700 -440 0 0 {name=MEN2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 -470 0 1 {name=l13 lab=en_on}
C {devices/lab_pin.sym} -720 -440 0 0 {name=l14 lab=en_b}
C {devices/lab_pin.sym} -680 -410 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -680 -440 0 1 {name=l16 lab=vss}
T {drives bias switches} -660 -620 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -500 -560 0 0 {name=MSP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -590 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -520 -560 0 0 {name=l18 lab=strobe}
C {devices/lab_pin.sym} -480 -530 0 1 {name=l19 lab=strobe_b}
C {devices/lab_pin.sym} -480 -560 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -500 -440 0 0 {name=MSN L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -470 0 1 {name=l21 lab=strobe_b}
C {devices/lab_pin.sym} -520 -440 0 0 {name=l22 lab=strobe}
C {devices/lab_pin.sym} -480 -410 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} -480 -440 0 1 {name=l24 lab=vss}
T {drives latch tail and resets} -460 -620 0 0 0.2 0.2 {}

T {PREAMP BIAS} -1000 -300 0 0 0.3 0.3 {}

C {sky130_fd_pr/pfet_01v8.sym} -900 -100 0 0 {name=MD L=1 W=32 nf=16 mult=1 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 -130 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} -920 -100 0 0 {name=l30 lab=ibias}
C {devices/lab_pin.sym} -880 -70 0 1 {name=l31 lab=ibias}
C {devices/lab_pin.sym} -880 -100 0 1 {name=l32 lab=vdd}
T {10 uA at 0.31 uA/sq, low Vsg at ss cold} -860 -160 0 0 0.2 0.2 {}
T {stays on with en low: opening it kicked the shared bias mirror} -860 -280 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} -700 -100 0 0 {name=MPASS L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -680 -130 0 1 {name=l33 lab=ibias}
C {devices/lab_pin.sym} -720 -100 0 0 {name=l34 lab=en_on}
C {devices/lab_pin.sym} -680 -70 0 1 {name=l35 lab=tail_g}
C {devices/lab_pin.sym} -680 -100 0 1 {name=l36 lab=vss}
T {gate pass, no current} -660 -160 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -500 -100 0 0 {name=MPU L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -480 -130 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} -520 -100 0 0 {name=l38 lab=en_on}
C {devices/lab_pin.sym} -480 -70 0 1 {name=l39 lab=tail_g}
C {devices/lab_pin.sym} -480 -100 0 1 {name=l40 lab=vdd}
T {tail off when disabled} -460 -160 0 0 0.2 0.2 {}

T {PREAMP} -1000 40 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 120 0 0 {name=MT L=1 W=32 nf=16 mult=1 ad=4.64 as=5.22 pd=36.64 ps=41.22 nrd=0.0091 nrs=0.0091 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 90 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -920 120 0 0 {name=l42 lab=tail_g}
C {devices/lab_pin.sym} -880 150 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} -880 120 0 1 {name=l44 lab=vdd}
T {10 uA tail, 0.28 V across it at ss cold} -860 60 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -900 280 0 0 {name=MIP L=1 W=80 nf=16 mult=1 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -880 250 0 1 {name=l45 lab=tail}
C {devices/lab_pin.sym} -920 280 0 0 {name=l46 lab=in_p}
C {devices/lab_pin.sym} -880 310 0 1 {name=l47 lab=pre_a}
C {devices/lab_pin.sym} -880 280 0 1 {name=l48 lab=tail}
T {80 um2, 0.76 mV per device; well on source for headroom} -860 220 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -600 280 0 0 {name=MIN L=1 W=80 nf=16 mult=1 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd=0.0036 nrs=0.0036 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -580 250 0 1 {name=l49 lab=tail}
C {devices/lab_pin.sym} -620 280 0 0 {name=l50 lab=in_n}
C {devices/lab_pin.sym} -580 310 0 1 {name=l51 lab=pre_b}
C {devices/lab_pin.sym} -580 280 0 1 {name=l52 lab=tail}
T {matches MIP} -560 220 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} -880 440 0 0 {name=RLA W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -880 410 0 1 {name=l53 lab=pre_a}
C {devices/lab_pin.sym} -880 470 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} -900 440 0 0 {name=l55 lab=vss}
T {80 k: 0.4 V common mode, gain about 12} -860 380 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} -580 440 0 0 {name=RLB W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -580 410 0 1 {name=l56 lab=pre_b}
C {devices/lab_pin.sym} -580 470 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} -600 440 0 0 {name=l58 lab=vss}
T {matches RLA} -560 380 0 0 0.2 0.2 {}

T {STRONGARM LATCH} -200 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 -560 0 0 {name=MCT L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -590 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} -120 -560 0 0 {name=l60 lab=strobe_b}
C {devices/lab_pin.sym} -80 -530 0 1 {name=l61 lab=latch_s}
C {devices/lab_pin.sym} -80 -560 0 1 {name=l62 lab=vdd}
T {clocked tail} -60 -620 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -100 -400 0 0 {name=M1 L=1 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -430 0 1 {name=l63 lab=latch_s}
C {devices/lab_pin.sym} -120 -400 0 0 {name=l64 lab=pre_a}
C {devices/lab_pin.sym} -80 -370 0 1 {name=l65 lab=x_a}
C {devices/lab_pin.sym} -80 -400 0 1 {name=l66 lab=vdd}
T {8 um2, offset divided by preamp gain} -60 -460 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 -400 0 0 {name=M2 L=1 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l67 lab=latch_s}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l68 lab=pre_b}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l69 lab=x_b}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l70 lab=vdd}
T {matches M1} 240 -460 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} -100 -260 0 0 {name=M3 L=0.3 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -290 0 1 {name=l71 lab=x_a}
C {devices/lab_pin.sym} -120 -260 0 0 {name=l72 lab=latch_b}
C {devices/lab_pin.sym} -80 -230 0 1 {name=l73 lab=latch_a}
C {devices/lab_pin.sym} -80 -260 0 1 {name=l74 lab=vdd}
T {regeneration} -60 -320 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 200 -260 0 0 {name=M4 L=0.3 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -290 0 1 {name=l75 lab=x_b}
C {devices/lab_pin.sym} 180 -260 0 0 {name=l76 lab=latch_a}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l77 lab=latch_b}
C {devices/lab_pin.sym} 220 -260 0 1 {name=l78 lab=vdd}
T {matches M3} 240 -320 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} -100 -120 0 0 {name=M5 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 -150 0 1 {name=l79 lab=latch_a}
C {devices/lab_pin.sym} -120 -120 0 0 {name=l80 lab=latch_b}
C {devices/lab_pin.sym} -80 -90 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} -80 -120 0 1 {name=l82 lab=vss}
T {regeneration} -60 -180 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 200 -120 0 0 {name=M6 L=0.3 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -150 0 1 {name=l83 lab=latch_b}
C {devices/lab_pin.sym} 180 -120 0 0 {name=l84 lab=latch_a}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 220 -120 0 1 {name=l86 lab=vss}
T {matches M5} 240 -180 0 0 0.2 0.2 {}

T {LATCH RESET} -200 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} -100 80 0 0 {name=MR1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -80 50 0 1 {name=l87 lab=x_a}
C {devices/lab_pin.sym} -120 80 0 0 {name=l88 lab=strobe_b}
C {devices/lab_pin.sym} -80 110 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} -80 80 0 1 {name=l90 lab=vss}
T {minimum} -60 20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 100 80 0 0 {name=MR2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 50 0 1 {name=l91 lab=x_b}
C {devices/lab_pin.sym} 80 80 0 0 {name=l92 lab=strobe_b}
C {devices/lab_pin.sym} 120 110 0 1 {name=l93 lab=vss}
C {devices/lab_pin.sym} 120 80 0 1 {name=l94 lab=vss}
T {minimum} 140 20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=MR3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 50 0 1 {name=l95 lab=latch_a}
C {devices/lab_pin.sym} 280 80 0 0 {name=l96 lab=strobe_b}
C {devices/lab_pin.sym} 320 110 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 320 80 0 1 {name=l98 lab=vss}
T {minimum} 340 20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 0 {name=MR4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 50 0 1 {name=l99 lab=latch_b}
C {devices/lab_pin.sym} 480 80 0 0 {name=l100 lab=strobe_b}
C {devices/lab_pin.sym} 520 110 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 520 80 0 1 {name=l102 lab=vss}
T {minimum} 540 20 0 0 0.2 0.2 {}

T {SR LATCH} 500 -640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -560 0 0 {name=MQP1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -590 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 580 -560 0 0 {name=l104 lab=latch_b}
C {devices/lab_pin.sym} 620 -530 0 1 {name=l105 lab=nor_q}
C {devices/lab_pin.sym} 620 -560 0 1 {name=l106 lab=vdd}
T {series pair of NOR} 640 -620 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 -420 0 0 {name=MQP2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -450 0 1 {name=l107 lab=nor_q}
C {devices/lab_pin.sym} 580 -420 0 0 {name=l108 lab=qb}
C {devices/lab_pin.sym} 620 -390 0 1 {name=l109 lab=q}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l110 lab=vdd}
T {series pair of NOR} 640 -480 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 -280 0 0 {name=MQN1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -310 0 1 {name=l111 lab=q}
C {devices/lab_pin.sym} 580 -280 0 0 {name=l112 lab=latch_b}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l114 lab=vss}
T {minimum} 640 -340 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 -140 0 0 {name=MQN2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l115 lab=q}
C {devices/lab_pin.sym} 580 -140 0 0 {name=l116 lab=qb}
C {devices/lab_pin.sym} 620 -110 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 620 -140 0 1 {name=l118 lab=vss}
T {minimum} 640 -200 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 -560 0 0 {name=MBP1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -590 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 880 -560 0 0 {name=l120 lab=latch_a}
C {devices/lab_pin.sym} 920 -530 0 1 {name=l121 lab=nor_qb}
C {devices/lab_pin.sym} 920 -560 0 1 {name=l122 lab=vdd}
T {series pair of NOR} 940 -620 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 -420 0 0 {name=MBP2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -450 0 1 {name=l123 lab=nor_qb}
C {devices/lab_pin.sym} 880 -420 0 0 {name=l124 lab=q}
C {devices/lab_pin.sym} 920 -390 0 1 {name=l125 lab=qb}
C {devices/lab_pin.sym} 920 -420 0 1 {name=l126 lab=vdd}
T {series pair of NOR} 940 -480 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -280 0 0 {name=MBN1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -310 0 1 {name=l127 lab=qb}
C {devices/lab_pin.sym} 880 -280 0 0 {name=l128 lab=latch_a}
C {devices/lab_pin.sym} 920 -250 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 920 -280 0 1 {name=l130 lab=vss}
T {minimum} 940 -340 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 -140 0 0 {name=MBN2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l131 lab=qb}
C {devices/lab_pin.sym} 880 -140 0 0 {name=l132 lab=q}
C {devices/lab_pin.sym} 920 -110 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 920 -140 0 1 {name=l134 lab=vss}
T {minimum} 940 -200 0 0 0.2 0.2 {}

T {OUTPUT BUFFER} 500 0 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 80 0 0 {name=MOP L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 50 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 880 80 0 0 {name=l136 lab=qb}
C {devices/lab_pin.sym} 920 110 0 1 {name=l137 lab=out}
C {devices/lab_pin.sym} 920 80 0 1 {name=l138 lab=vdd}
T {drives the logic input} 940 20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 220 0 0 {name=MON L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 190 0 1 {name=l139 lab=out}
C {devices/lab_pin.sym} 880 220 0 0 {name=l140 lab=qb}
C {devices/lab_pin.sym} 920 250 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 920 220 0 1 {name=l142 lab=vss}
T {drives the logic input} 940 160 0 0 0.2 0.2 {}
