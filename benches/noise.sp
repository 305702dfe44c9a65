* noise at the mixer input, lo_ip held on; scripts/noise_figure.py turns it into the noise figure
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

* circuit temperature, for the post script that refers the source to 290 K
btemp temp_c 0 v=temper

* COPY WITH THE AUX OUTPUTS OPEN
* its own reference and bias, so the copies share no decoupled node
xref_b iref_b ref_source
xloads_b ib_ota_b ib_dac_b ib_comp_b vdd bias_loads
xbias_b iref_b bias_en lna_en vcm_b ib_ota_b ib_dac_b ib_comp_b vg_b vcas_b vb_cd_b vb_cs_b vdd 0 bias
vrf_b rfsrc_b 0 dc 0 ac 2
rrf_b rfsrc_b rf_b 50
xxfmr_b rf_b sec_p_b tap_b vg_b sec_n_b transformer
xcore_b rf_b open_p open_n sec_p_b sec_n_b vb_cd_b vb_cs_b deg_p_b deg_n_b lna_p_b lna_n_b vcas_b lna_en
+ lo_ip lo_in lo_qp lo_qn bb_ip_b bb_in_b bb_qp_b bb_qn_b vdd 0 rf_core
ropen_p open_p 0 1g
ropen_n open_n 0 1g
xdeg_b 0 deg_p_b deg_n_b lna_deg
xtank_b vdd lna_p_b lna_n_b lna_load
xti_b bb_ip_b bb_in_b vcm_b 0 q_term
xtq_b bb_qp_b bb_qn_b vcm_b 0 q_term

.control
set num_threads=1
op
let temp_c = v(temp_c)
echo "temp_c = $&temp_c"

* default sparse solver: KLU breaks .noise
* Every device's part goes to a file; the post script sums the parts by block and
* refers the source to 290 K.
noise v(xrf.lna_p, xrf.lna_n) vrf lin 1 2.44e9 2.44e9 1
setplot noise1
print all > noise_parts.txt

* AUX OUTPUTS OPEN
noise v(lna_p_b, lna_n_b) vrf_b lin 1 2.44e9 2.44e9 1
setplot noise2
print all > noise_parts_open.txt
.endc
.end
