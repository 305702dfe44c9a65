v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {common drain, on top: lvt, so its source sits high enough for R1 at ss -40 C, 1.62 V} -300 -260 0 0 0.2 0.2 {}
T {common source: 0.42 mA at the vb_cs density (3.5 uA/um, 1 um fingers), near weak inversion} -300 160 0 0 0.2 0.2 {}
T {R1 about 1.3 kohm: the CS load, as large as the stack allows, since the CS drain swings with sec_n} 0 -40 0 0 0.2 0.2 {}
T {gate caps 1.8 pF, bias resistors 20 kohm (20 ns)} -700 240 0 0 0.2 0.2 {}
T {injection caps: C4 about 115 fF leads the CS current into the phase of the transformer's part at sec_n; C3 about 210 fF into the tap} 200 -200 0 0 0.2 0.2 {}
C {devices/ipin.sym} -800 -300 0 0 {name=p1 lab=in}
C {devices/opin.sym} -800 -260 0 0 {name=p2 lab=out_p}
C {devices/opin.sym} -800 -220 0 0 {name=p3 lab=out_n}
C {devices/ipin.sym} -800 -180 0 0 {name=p4 lab=bias_cd}
C {devices/ipin.sym} -800 -140 0 0 {name=p5 lab=bias_cs}
C {devices/iopin.sym} -800 -100 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -800 -60 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -160 0 0 {name=M1 W=180 L=0.15 nf=180 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad=26.1 as=26.39 pd=232.2 ps=234.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 -190 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -220 -160 0 0 {name=l2 lab=gate_cd}
C {devices/lab_pin.sym} -180 -130 0 1 {name=l3 lab=source_cd}
C {devices/lab_pin.sym} -180 -160 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -180 -20 0 0 {name=R1 W=1.41 L=3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -180 -50 0 0 {name=l5 lab=source_cd}
C {devices/lab_pin.sym} -180 10 0 0 {name=l6 lab=drain_cs}
C {devices/lab_pin.sym} -200 -20 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=M2 W=120 L=0.15 nf=120 mult=1 model=nfet_01v8 spiceprefix=X
ad=17.4 as=17.69 pd=154.8 ps=157.38 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 70 0 1 {name=l8 lab=drain_cs}
C {devices/lab_pin.sym} -220 100 0 0 {name=l9 lab=gate_cs}
C {devices/lab_pin.sym} -180 130 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -180 100 0 1 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 -160 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 -190 0 0 {name=l12 lab=in}
C {devices/lab_pin.sym} -500 -130 0 0 {name=l13 lab=gate_cd}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 100 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -500 70 0 0 {name=l14 lab=in}
C {devices/lab_pin.sym} -500 130 0 0 {name=l15 lab=gate_cs}
C {sky130_fd_pr/res_high_po.sym} -620 -160 0 0 {name=R2 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -620 -190 0 0 {name=l16 lab=bias_cd}
C {devices/lab_pin.sym} -620 -130 0 0 {name=l17 lab=gate_cd}
C {devices/lab_pin.sym} -640 -160 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -620 100 0 0 {name=R3 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -620 70 0 0 {name=l19 lab=bias_cs}
C {devices/lab_pin.sym} -620 130 0 0 {name=l20 lab=gate_cs}
C {devices/lab_pin.sym} -640 100 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -120 0 0 {name=C3 model=cap_mim_m3_1 W=10.2 L=10.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l22 lab=source_cd}
C {devices/lab_pin.sym} 200 -90 0 0 {name=l23 lab=out_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 80 0 0 {name=C4 model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 50 0 0 {name=l24 lab=drain_cs}
C {devices/lab_pin.sym} 200 110 0 0 {name=l25 lab=out_n}
