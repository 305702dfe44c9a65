* I-path receive channel

* RF SECTION
* Balun, LNA with its inductor models, I and Q mixer quads, Q-side termination
.subckt rx_rf rf_in lo_ip lo_in lo_qp lo_qn bb_ip bb_in vcm vg_lna vcas vb_cd vb_cs lna_en vdd vss
xxfmr rf_in sec_p sec_tap vg_lna sec_n transformer
xaux rf_in sec_p sec_n vb_cd vb_cs vdd vss balun_aux
xlna sec_p sec_n deg_p deg_n lna_p lna_n vcas lna_en vdd vss lna
xdeg vss deg_p deg_n lna_deg
xload vdd lna_p lna_n lna_load
xmix lna_p lna_n lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn vss mixer
xqterm bb_qp bb_qn vcm vss q_term

* wire estimates, removed once the core is drawn
cw_lo_ip lo_ip vss 20f
cw_lo_in lo_in vss 20f
cw_lo_qp lo_qp vss 20f
cw_lo_qn lo_qn vss 20f
cw_lna_p lna_p vss 15f
cw_lna_n lna_n vss 15f
cw_sec_p sec_p vss 10f
cw_sec_n sec_n vss 10f
.ends rx_rf

* BASEBAND SECTION
* TIA, offset DAC and comparator
.subckt rx_bb bb_ip bb_in bb_p bb_n vcm ib_ota ib_dac ib_comp bias_en comp_en
+ code5 code4 code3 code2 code1 code0 half strobe comp vdd vss
xtia bb_ip bb_in bb_p bb_n vcm ib_ota bias_en vdd vss tia
xdac code5 code4 code3 code2 code1 code0 half bb_ip bb_in ib_dac bias_en vdd vss dac
xcomp bb_p bb_n strobe comp ib_comp comp_en vdd vss comparator
.ends rx_bb

* CHANNEL
.subckt rx_channel rf_in lo_ip lo_in lo_qp lo_qn iref bias_en lna_en comp_en
+ code5 code4 code3 code2 code1 code0 half strobe comp bb_p bb_n vdd vss
xbias iref bias_en lna_en vcm ib_ota ib_dac ib_comp vg_lna vcas vb_cd vb_cs vdd vss bias
xrf rf_in lo_ip lo_in lo_qp lo_qn bb_ip bb_in vcm vg_lna vcas vb_cd vb_cs lna_en vdd vss rx_rf
xbb bb_ip bb_in bb_p bb_n vcm ib_ota ib_dac ib_comp bias_en comp_en
+ code5 code4 code3 code2 code1 code0 half strobe comp vdd vss rx_bb
.ends rx_channel
