* RF core at 2.44 GHz with the transformer, inductor and bias models
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/inductors.spice
.include $ROOT/benches/sources.spice
.include $ROOT/build/netlist/bias.spice
.include $ROOT/build/netlist/q_term.spice

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xref iref ref_source
rbias_en bias_en benable 100
vbias_en benable 0 {vdd}
rlna_en lna_en lenable 100
vlna_en lenable 0 {vdd}
xloads ib_ota ib_dac ib_comp vdd bias_loads
xbias iref bias_en lna_en vcm ib_ota ib_dac ib_comp vg_lna vcas vb_cd vb_cs vdd 0 bias

* LO held static, lo_ip high
xlo lo_ip lo_in lo_qp lo_qn lo_static

* RF SOURCE AND CORE
* The CD output goes to the tap of the sec_p half, the CS output to sec_n.
vrf rfsrc 0 dc 0 ac 2
rrf rfsrc rf_in 50
xxfmr rf_in sec_p tap vg_lna sec_n transformer
xcore rf_in tap sec_n sec_p sec_n vb_cd vb_cs deg_p deg_n lna_p lna_n vcas lna_en
+ lo_ip lo_in lo_qp lo_qn mix_ip mix_in mix_qp mix_qn vdd 0 rf_core
xdeg 0 deg_p deg_n lna_deg
xtank vdd lna_p lna_n lna_load

* BASEBAND LOADS
* The mixer's RF current is read where it leaves the on switches, because the mixer
* input is inside the core. In the balun bench on the schematic this point read 1.4%
* below gm_rf_ms, the current into the mixer's rf pins, at tt, ss_cold and ff_hot.
vamm_ip mix_ip bb_ip 0
vamm_in mix_in bb_in 0
xti bb_ip bb_in vcm 0 q_term
xtq mix_qp mix_qn vcm 0 q_term

.control
set num_threads=1
op
ac lin 1 2.44e9 2.44e9

* RF current per side per available volt; the source gives 1 V available
let rf_gm_p_ms = 1000*abs(i(vamm_ip))
let rf_gm_n_ms = 1000*abs(i(vamm_in))
let rf_gm_ms = rf_gm_p_ms
if rf_gm_n_ms < rf_gm_p_ms
  let rf_gm_ms = rf_gm_n_ms
end
echo "rf_gm_p_ms = $&rf_gm_p_ms"
echo "rf_gm_n_ms = $&rf_gm_n_ms"
echo "rf_gm_ms = $&rf_gm_ms"
.endc
.end
