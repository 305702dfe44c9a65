* trim case
xbb bb_ip bb_in bb_p bb_n vcm ib_ota ib_dac ib_comp bias_en comp_en rx_bb
.end
