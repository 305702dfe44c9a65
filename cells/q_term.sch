v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TIA input replica, Q side} -400 -320 0 0 0.3 0.3 {}
T {six in parallel, 65 ohm like the closed-loop TIA input} -400 -280 0 0 0.2 0.2 {}
T {eight 1.8 pF MIMs, 14.6 pF like the TIA input shunt caps} -400 160 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -200 0 0 {name=p1 lab=bb_qp}
C {devices/ipin.sym} -600 -160 0 0 {name=p2 lab=bb_qn}
C {devices/iopin.sym} -600 -120 0 0 {name=p3 lab=vcm}
C {devices/iopin.sym} -600 -80 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 -200 0 0 {name=R1 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -230 0 0 {name=l1 lab=bb_qp}
C {devices/lab_pin.sym} -400 -170 0 0 {name=l2 lab=vcm}
C {devices/lab_pin.sym} -420 -200 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -320 -200 0 0 {name=R2 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -320 -230 0 0 {name=l4 lab=bb_qp}
C {devices/lab_pin.sym} -320 -170 0 0 {name=l5 lab=vcm}
C {devices/lab_pin.sym} -340 -200 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -240 -200 0 0 {name=R3 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -240 -230 0 0 {name=l7 lab=bb_qp}
C {devices/lab_pin.sym} -240 -170 0 0 {name=l8 lab=vcm}
C {devices/lab_pin.sym} -260 -200 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -160 -200 0 0 {name=R4 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -160 -230 0 0 {name=l10 lab=bb_qp}
C {devices/lab_pin.sym} -160 -170 0 0 {name=l11 lab=vcm}
C {devices/lab_pin.sym} -180 -200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -80 -200 0 0 {name=R5 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -80 -230 0 0 {name=l13 lab=bb_qp}
C {devices/lab_pin.sym} -80 -170 0 0 {name=l14 lab=vcm}
C {devices/lab_pin.sym} -100 -200 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -200 0 0 {name=R6 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 0 {name=l16 lab=bb_qp}
C {devices/lab_pin.sym} 0 -170 0 0 {name=l17 lab=vcm}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -400 -60 0 0 {name=R7 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -400 -90 0 0 {name=l19 lab=bb_qn}
C {devices/lab_pin.sym} -400 -30 0 0 {name=l20 lab=vcm}
C {devices/lab_pin.sym} -420 -60 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -320 -60 0 0 {name=R8 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -320 -90 0 0 {name=l22 lab=bb_qn}
C {devices/lab_pin.sym} -320 -30 0 0 {name=l23 lab=vcm}
C {devices/lab_pin.sym} -340 -60 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -240 -60 0 0 {name=R9 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -240 -90 0 0 {name=l25 lab=bb_qn}
C {devices/lab_pin.sym} -240 -30 0 0 {name=l26 lab=vcm}
C {devices/lab_pin.sym} -260 -60 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -160 -60 0 0 {name=R10 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -160 -90 0 0 {name=l28 lab=bb_qn}
C {devices/lab_pin.sym} -160 -30 0 0 {name=l29 lab=vcm}
C {devices/lab_pin.sym} -180 -60 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -80 -60 0 0 {name=R11 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} -80 -90 0 0 {name=l31 lab=bb_qn}
C {devices/lab_pin.sym} -80 -30 0 0 {name=l32 lab=vcm}
C {devices/lab_pin.sym} -100 -60 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -60 0 0 {name=R12 W=1.41 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l34 lab=bb_qn}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l35 lab=vcm}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 60 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 30 0 0 {name=l37 lab=bb_qp}
C {devices/lab_pin.sym} -400 90 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -340 60 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -340 30 0 0 {name=l39 lab=bb_qp}
C {devices/lab_pin.sym} -340 90 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 60 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -280 30 0 0 {name=l41 lab=bb_qp}
C {devices/lab_pin.sym} -280 90 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -220 60 0 0 {name=C4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -220 30 0 0 {name=l43 lab=bb_qp}
C {devices/lab_pin.sym} -220 90 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 60 0 0 {name=C5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -160 30 0 0 {name=l45 lab=bb_qp}
C {devices/lab_pin.sym} -160 90 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 60 0 0 {name=C6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 30 0 0 {name=l47 lab=bb_qp}
C {devices/lab_pin.sym} -100 90 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 60 0 0 {name=C7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -40 30 0 0 {name=l49 lab=bb_qp}
C {devices/lab_pin.sym} -40 90 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 60 0 0 {name=C8 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l51 lab=bb_qp}
C {devices/lab_pin.sym} 20 90 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 240 0 0 {name=C9 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -400 210 0 0 {name=l53 lab=bb_qn}
C {devices/lab_pin.sym} -400 270 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -340 240 0 0 {name=C10 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -340 210 0 0 {name=l55 lab=bb_qn}
C {devices/lab_pin.sym} -340 270 0 0 {name=l56 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -280 240 0 0 {name=C11 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -280 210 0 0 {name=l57 lab=bb_qn}
C {devices/lab_pin.sym} -280 270 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -220 240 0 0 {name=C12 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -220 210 0 0 {name=l59 lab=bb_qn}
C {devices/lab_pin.sym} -220 270 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -160 240 0 0 {name=C13 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -160 210 0 0 {name=l61 lab=bb_qn}
C {devices/lab_pin.sym} -160 270 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 240 0 0 {name=C14 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -100 210 0 0 {name=l63 lab=bb_qn}
C {devices/lab_pin.sym} -100 270 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -40 240 0 0 {name=C15 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -40 210 0 0 {name=l65 lab=bb_qn}
C {devices/lab_pin.sym} -40 270 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 20 240 0 0 {name=C16 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l67 lab=bb_qn}
C {devices/lab_pin.sym} 20 270 0 0 {name=l68 lab=vss}
