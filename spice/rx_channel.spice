* I-path receive channel

* RF SECTION
* Balun, drawn core (aux stages, LNA, I and Q mixer quads) with its inductor models, Q-side termination.
* The CD output goes to the tap of the sec_p half and the CS output to sec_n.
.subckt rx_rf rf_in lo_ip lo_in lo_qp lo_qn bb_ip bb_in vcm vg_lna vcas vb_cd vb_cs lna_en vdd vss
xxfmr rf_in sec_p sec_tap vg_lna sec_n transformer
xcore rf_in sec_tap sec_n sec_p sec_n vb_cd vb_cs deg_p deg_n lna_p lna_n vcas lna_en
+ lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn vdd vss rf_core
xdeg vss deg_p deg_n lna_deg
xload vdd lna_p lna_n lna_load
xqterm bb_qp bb_qn vcm vss q_term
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
