* two subcircuits; only rf_core counts
.subckt other lo_ip lna_p
C1 lo_ip lna_p 1e-12
.ends
.subckt rf_core rf_in lna_p lna_n lo_ip lo_in lo_qp lo_qn vss
X0 lna_p lo_ip bb_ip vss sky130_fd_pr__nfet_01v8 w=40 l=0.15
Cw1 lna_p lo_ip 4e-18
Cw2 lo_ip lna_p 1e-18
Cw3 lna_n lo_in 3e-18
Cw4 lo_ip lo_in 2e-15
Cw5 lo_qp rf_in 7e-18
Cw6 vss lna_n 9e-15
.ends
