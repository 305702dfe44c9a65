* RF CORE
* the drawn core of layout/rf_core.tcl: aux stages, LNA and both mixer quads
.subckt rf_core rf_in aux_p aux_n sec_p sec_n vb_cd vb_cs deg_p deg_n lna_p lna_n vcas lna_en
+ lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn vdd vss
xaux rf_in aux_p aux_n vb_cd vb_cs vdd vss balun_aux
xlna sec_p sec_n deg_p deg_n lna_p lna_n vcas lna_en vdd vss lna
xmix lna_p lna_n lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn vss mixer
.ends rf_core
