* model block: RF section current settling after lna_en, bias already up
.include header.spice
.include cells.spice
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/inductors.spice
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/sources.spice

* SUPPLY, REFERENCE AND CONTROLS
vdd vdd 0 {vdd}
xref iref ref_source
vbias_en bias_en 0 {vdd}
rlna_en lna_en lenable 100
vlna_en lenable 0 pwl(0 0 50n 0 51n {vdd})
xloads ib_ota ib_dac ib_comp vdd bias_loads

* RF SECTION, LO static, baseband as the TIA's input network
rrf rf_in 0 50
xlo lo_ip lo_in lo_qp lo_qn lo_static
xbias iref bias_en lna_en vcm ib_ota ib_dac ib_comp vg_lna vcas vb_cd vb_cs vdd 0 bias
vamm_rf vdd vdd_rf 0
xrf rf_in lo_ip lo_in lo_qp lo_qn bb_ip bb_in vcm vg_lna vcas vb_cd vb_cs lna_en vdd_rf 0 rx_rf
xtia_in bb_ip bb_in vcm 0 q_term

.control
set num_threads=1
save i(vamm_rf)
tran 1n 0.8u
let irf = i(vamm_rf)
let n = length(time) - 1
let outside = abs(irf - irf[n]) gt 0.01*abs(irf[n])
let t_settle = vecmax(time*outside) - 50n
let t_lna_ns = 1e9*t_settle/ln(100)
echo "block t_lna_ns $&t_lna_ns"
.endc
.end
