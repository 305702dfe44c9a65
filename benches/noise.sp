* noise figure at the mixer input, lo_ip held on
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/inductors.spice
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/sources.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref iref ref_source

* CONTROLS
rbias_en bias_en benable 100
vbias_en benable 0 {vdd}
rlna_en lna_en lenable 100
vlna_en lenable 0 {vdd}

* bias current loads, as the receiving blocks' diode PMOS
xloads ib_ota ib_dac ib_comp vdd bias_loads

* RF SOURCE
vrf rfsrc 0 dc 0 ac 2
rrf rfsrc rf_in 50

* LO held static, lo_ip high
xlo lo_ip lo_in lo_qp lo_qn lo_static

* FRONT END
xbias iref bias_en lna_en vcm ib_ota ib_dac ib_comp vg_lna vcas vb_cd vb_cs vdd 0 bias
xrf rf_in lo_ip lo_in lo_qp lo_qn mix_ip mix_in vcm vg_lna vcas vb_cd vb_cs lna_en vdd 0 rx_rf
vamm_ip mix_ip bb_ip 0
vamm_in mix_in bb_in 0
* TIA input replica on the I side
xtia_in bb_ip bb_in vcm 0 q_term

.control
set num_threads=1
op

* default sparse solver: KLU breaks .noise
noise v(xrf.lna_p, xrf.lna_n) vrf lin 1 2.44e9 2.44e9 1
setplot noise1
let total = onoise_spectrum^2
let source = onoise_rrf^2
let nf_db = 10*log10(total/source)
echo "nf_db = $&nf_db"

* CONTRIBUTIONS
* percent of the output noise power
let lna_pair = onoise.m.xrf.xlna.xm1.msky130_fd_pr__nfet_01v8^2 + onoise.m.xrf.xlna.xm2.msky130_fd_pr__nfet_01v8^2
let cascode = onoise.m.xrf.xlna.xm3.msky130_fd_pr__nfet_01v8^2 + onoise.m.xrf.xlna.xm4.msky130_fd_pr__nfet_01v8^2
let aux_fet = onoise.m.xrf.xaux.xm1.msky130_fd_pr__nfet_01v8^2 + onoise.m.xrf.xaux.xm2.msky130_fd_pr__nfet_01v8^2
let aux_poly = onoise_r.xrf.xaux.xr1.rbody^2 + onoise_r.xrf.xaux.xr1.rhead^2 + onoise_r.xrf.xaux.xr2.rbody^2 + onoise_r.xrf.xaux.xr2.rhead^2 + onoise_r.xrf.xaux.xr3.rbody^2 + onoise_r.xrf.xaux.xr3.rhead^2
let tank = onoise_r.xrf.xload.rhalf_a^2 + onoise_r.xrf.xload.rhalf_b^2
let xfmr = onoise_r.xrf.xxfmr.rprim^2 + onoise_r.xrf.xxfmr.rsec_p^2 + onoise_r.xrf.xxfmr.rsec_n^2
let degen = onoise_r.xrf.xdeg.rhalf_a^2 + onoise_r.xrf.xdeg.rhalf_b^2
let switch = onoise.m.xrf.xmix.xm1.msky130_fd_pr__nfet_01v8^2 + onoise.m.xrf.xmix.xm2.msky130_fd_pr__nfet_01v8^2
let switch = switch + onoise.m.xrf.xmix.xm3.msky130_fd_pr__nfet_01v8^2 + onoise.m.xrf.xmix.xm4.msky130_fd_pr__nfet_01v8^2
let switch = switch + onoise.m.xrf.xmix.xm5.msky130_fd_pr__nfet_01v8^2 + onoise.m.xrf.xmix.xm6.msky130_fd_pr__nfet_01v8^2
let switch = switch + onoise.m.xrf.xmix.xm7.msky130_fd_pr__nfet_01v8^2 + onoise.m.xrf.xmix.xm8.msky130_fd_pr__nfet_01v8^2
let rest = total - source - lna_pair - cascode - aux_fet - aux_poly - tank - xfmr - degen - switch
let noise_source_pct = 100*source/total
let noise_lna_pair_pct = 100*lna_pair/total
let noise_cascode_pct = 100*cascode/total
let noise_aux_fet_pct = 100*aux_fet/total
let noise_aux_poly_pct = 100*aux_poly/total
let noise_tank_pct = 100*tank/total
let noise_transformer_pct = 100*xfmr/total
let noise_degeneration_pct = 100*degen/total
let noise_switch_pct = 100*switch/total
let noise_rest_pct = 100*rest/total
echo "noise_source_pct = $&noise_source_pct"
echo "noise_lna_pair_pct = $&noise_lna_pair_pct"
echo "noise_cascode_pct = $&noise_cascode_pct"
echo "noise_aux_fet_pct = $&noise_aux_fet_pct"
echo "noise_aux_poly_pct = $&noise_aux_poly_pct"
echo "noise_tank_pct = $&noise_tank_pct"
echo "noise_transformer_pct = $&noise_transformer_pct"
echo "noise_degeneration_pct = $&noise_degeneration_pct"
echo "noise_switch_pct = $&noise_switch_pct"
echo "noise_rest_pct = $&noise_rest_pct"
.endc
.end
