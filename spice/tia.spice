.subckt tia in_p in_n out_p out_n vcm ibias en vdd vss
xota in_p in_n out_p out_n vcm ibias en vdd vss ota
xnet in_p in_n out_p out_n vss tia_network
.ends

* FEEDBACK AND INPUT NETWORK
* Kept apart from the OTA so that the loop bench can open the loop at the OTA gates.
.subckt tia_network in_p in_n out_p out_n vss

* Rf 2.5 k per side, four 10 k units in parallel
xrfp1 in_p out_n vss sky130_fd_pr__res_high_po w=0.35 l=9.1
xrfp2 in_p out_n vss sky130_fd_pr__res_high_po w=0.35 l=9.1
xrfp3 in_p out_n vss sky130_fd_pr__res_high_po w=0.35 l=9.1
xrfp4 in_p out_n vss sky130_fd_pr__res_high_po w=0.35 l=9.1
xrfn1 in_n out_p vss sky130_fd_pr__res_high_po w=0.35 l=9.1
xrfn2 in_n out_p vss sky130_fd_pr__res_high_po w=0.35 l=9.1
xrfn3 in_n out_p vss sky130_fd_pr__res_high_po w=0.35 l=9.1
xrfn4 in_n out_p vss sky130_fd_pr__res_high_po w=0.35 l=9.1

* Cf 32 pF per side, 18 units of 1.78 pF
xcfp1 in_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfp2 in_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfp3 in_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfp4 in_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfp5 in_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfp6 in_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfp7 in_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfp8 in_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfp9 in_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfp10 in_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfp11 in_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfp12 in_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfp13 in_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfp14 in_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfp15 in_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfp16 in_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfp17 in_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfp18 in_p out_n sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfn1 in_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfn2 in_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfn3 in_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfn4 in_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfn5 in_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfn6 in_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfn7 in_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfn8 in_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfn9 in_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfn10 in_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfn11 in_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfn12 in_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfn13 in_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfn14 in_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfn15 in_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfn16 in_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfn17 in_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3
xcfn18 in_n out_p sky130_fd_pr__cap_mim_m3_1 w=30 l=29.3

* input shunt 10 pF per side, 3 ohm at 4.9 GHz
xcsp1 in_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xcsp2 in_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xcsp3 in_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xcsp4 in_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xcsp5 in_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xcsp6 in_p vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xcsn1 in_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xcsn2 in_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xcsn3 in_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xcsn4 in_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xcsn5 in_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
xcsn6 in_n vss sky130_fd_pr__cap_mim_m3_1 w=30 l=27.5
.ends
