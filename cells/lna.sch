v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input pair, about 2.8 mA each from the vg_lna replica (20 uA/um there, 2 um fingers); width for noise figure} -300 40 0 0 0.2 0.2 {}
T {cascodes, same size} -300 -200 0 0 0.2 0.2 {}
T {Cex 9.5 um (about 0.19 pF) centres the input match over the corners and the passives' capacitance extremes, on the extracted core} -300 180 0 0 0.2 0.2 {}
T {tuning 12 um (0.3 pF) per side, within 1.5% of the RF current that 8 um gives at 2.44 GHz} 300 -320 0 0 0.2 0.2 {}
T {enable: own inverter, pass and pull-down on the cascode gates} 300 60 0 0 0.2 0.2 {}
T {0.5 pF keeps the cascode gate quiet and lets vcas settle fast} 300 300 0 0 0.2 0.2 {}
C {devices/ipin.sym} -700 -300 0 0 {name=p1 lab=in_p}
C {devices/ipin.sym} -700 -260 0 0 {name=p2 lab=in_n}
C {devices/iopin.sym} -700 -220 0 0 {name=p3 lab=deg_p}
C {devices/iopin.sym} -700 -180 0 0 {name=p4 lab=deg_n}
C {devices/opin.sym} -700 -140 0 0 {name=p5 lab=out_p}
C {devices/opin.sym} -700 -100 0 0 {name=p6 lab=out_n}
C {devices/ipin.sym} -700 -60 0 0 {name=p7 lab=vcas}
C {devices/ipin.sym} -700 -20 0 0 {name=p8 lab=en}
C {devices/iopin.sym} -700 20 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -700 60 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 0 0 0 {name=M1 W=180 L=0.15 nf=90 mult=1 model=nfet_01v8 spiceprefix=X
ad=26.1 as=26.68 pd=206.1 ps=210.68 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -30 0 1 {name=l1 lab=mid_p}
C {devices/lab_pin.sym} -320 0 0 0 {name=l2 lab=in_p}
C {devices/lab_pin.sym} -280 30 0 1 {name=l3 lab=deg_p}
C {devices/lab_pin.sym} -280 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 0 0 0 {name=M2 W=180 L=0.15 nf=90 mult=1 model=nfet_01v8 spiceprefix=X
ad=26.1 as=26.68 pd=206.1 ps=210.68 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 -30 0 1 {name=l5 lab=mid_n}
C {devices/lab_pin.sym} -120 0 0 0 {name=l6 lab=in_n}
C {devices/lab_pin.sym} -80 30 0 1 {name=l7 lab=deg_n}
C {devices/lab_pin.sym} -80 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 -140 0 0 {name=M3 W=180 L=0.15 nf=90 mult=1 model=nfet_01v8 spiceprefix=X
ad=26.1 as=26.68 pd=206.1 ps=210.68 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 -170 0 1 {name=l9 lab=out_p}
C {devices/lab_pin.sym} -320 -140 0 0 {name=l10 lab=cas_gate}
C {devices/lab_pin.sym} -280 -110 0 1 {name=l11 lab=mid_p}
C {devices/lab_pin.sym} -280 -140 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 -140 0 0 {name=M4 W=180 L=0.15 nf=90 mult=1 model=nfet_01v8 spiceprefix=X
ad=26.1 as=26.68 pd=206.1 ps=210.68 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 -170 0 1 {name=l13 lab=out_n}
C {devices/lab_pin.sym} -120 -140 0 0 {name=l14 lab=cas_gate}
C {devices/lab_pin.sym} -80 -110 0 1 {name=l15 lab=mid_n}
C {devices/lab_pin.sym} -80 -140 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -300 120 0 0 {name=C1 model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -300 90 0 0 {name=l17 lab=in_p}
C {devices/lab_pin.sym} -300 150 0 0 {name=l18 lab=deg_p}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 120 0 0 {name=C2 model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 90 0 0 {name=l19 lab=in_n}
C {devices/lab_pin.sym} -100 150 0 0 {name=l20 lab=deg_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -240 0 0 {name=C3 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -270 0 0 {name=l21 lab=out_p}
C {devices/lab_pin.sym} 300 -210 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -240 0 0 {name=C4 model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -270 0 0 {name=l23 lab=out_n}
C {devices/lab_pin.sym} 400 -210 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 100 0 0 {name=M5 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 70 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 280 100 0 0 {name=l26 lab=en}
C {devices/lab_pin.sym} 320 130 0 1 {name=l27 lab=en_b}
C {devices/lab_pin.sym} 320 100 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=M6 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.12 as=0.12 pd=1.41 ps=1.41 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 170 0 1 {name=l29 lab=en_b}
C {devices/lab_pin.sym} 280 200 0 0 {name=l30 lab=en}
C {devices/lab_pin.sym} 320 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 320 200 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 100 0 0 {name=M7 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 70 0 1 {name=l33 lab=vcas}
C {devices/lab_pin.sym} 480 100 0 0 {name=l34 lab=en_b}
C {devices/lab_pin.sym} 520 130 0 1 {name=l35 lab=cas_gate}
C {devices/lab_pin.sym} 520 100 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=M8 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.12 as=0.12 pd=1.41 ps=1.41 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 170 0 1 {name=l37 lab=cas_gate}
C {devices/lab_pin.sym} 480 200 0 0 {name=l38 lab=en_b}
C {devices/lab_pin.sym} 520 230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 520 200 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 200 0 0 {name=C5 model=cap_mim_m3_1 W=15.5 L=15.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 170 0 0 {name=l41 lab=cas_gate}
C {devices/lab_pin.sym} 640 230 0 0 {name=l42 lab=vss}
