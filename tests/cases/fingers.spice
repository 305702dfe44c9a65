* four fingers of one device, alternating, a lone finger on other nets, a MIM and a resistor
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.2 ps=2.2 w=1 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.2 as=0.3 ps=2.6 w=1 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.2 ps=2.2 w=1 l=0.15
X3 b g a vss sky130_fd_pr__nfet_01v8 ad=0.2 pd=2.2 as=0.3 ps=2.6 w=1 l=0.15
X4 a g vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2 l=0.15
X5 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X6 a b vss sky130_fd_pr__res_high_po_1p41 l=3
C0 a vss 1.5e-15
.ends
