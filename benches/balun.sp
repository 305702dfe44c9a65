* balun imbalance and aux phasing, LNA and mixer as the load
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/inductors.spice
.include $ROOT/benches/sources.spice

* SUPPLY AND REFERENCE
* one bias cell per copy, so the copies share no decoupled node
vdd vdd 0 {vdd}
xref_a iref_a ref_source
xref_b iref_b ref_source
rbias_en bias_en benable 100
vbias_en benable 0 {vdd}
rlna_en lna_en lenable 100
vlna_en lenable 0 {vdd}
xloads_a ib_ota_a ib_dac_a ib_comp_a vdd bias_loads
xloads_b ib_ota_b ib_dac_b ib_comp_b vdd bias_loads
xbias_a iref_a bias_en lna_en vcm_a ib_ota_a ib_dac_a ib_comp_a vg_a vcas_a vb_cd_a vb_cs_a vdd 0 bias
xbias_b iref_b bias_en lna_en vcm_b ib_ota_b ib_dac_b ib_comp_b vg_b vcas_b vb_cd_b vb_cs_b vdd 0 bias

* LO held static, lo_ip high
xlo lo_ip lo_off lo_off lo_off lo_static

* COPY A, WHOLE BALUN
* CD output into the tap of the sec_p half, CS output into sec_n
vrf_a rfsrc_a 0 dc 0 ac 2
rrf_a rfsrc_a rf_a 50
xxfmr_a rf_a sec_p_a tap_a vg_a sec_n_a transformer
xcore_a rf_a tap_a sec_n_a sec_p_a sec_n_a vb_cd_a vb_cs_a deg_p_a deg_n_a lna_p_a lna_n_a vcas_a lna_en
+ lo_ip lo_off lo_off lo_off mix_ip_a mix_in_a bb_qp_a bb_qn_a vdd 0 rf_core
xdeg_a 0 deg_p_a deg_n_a lna_deg
xtank_a vdd tank_p_a tank_n_a lna_load
vtank_p_a lna_p_a tank_p_a 0
vtank_n_a lna_n_a tank_n_a 0
vsw_p_a mix_ip_a bb_ip_a 0
vsw_n_a mix_in_a bb_in_a 0
xti_a bb_ip_a bb_in_a vcm_a 0 q_term
xtq_a bb_qp_a bb_qn_a vcm_a 0 q_term

* COPY B, AUX OUTPUTS OPEN
vrf_b rfsrc_b 0 dc 0 ac 2
rrf_b rfsrc_b rf_b 50
xxfmr_b rf_b sec_p_b tap_b vg_b sec_n_b transformer
xcore_b rf_b open_p open_n sec_p_b sec_n_b vb_cd_b vb_cs_b deg_p_b deg_n_b lna_p_b lna_n_b vcas_b lna_en
+ lo_ip lo_off lo_off lo_off bb_ip_b bb_in_b bb_qp_b bb_qn_b vdd 0 rf_core
ropen_p open_p 0 1g
ropen_n open_n 0 1g
xdeg_b 0 deg_p_b deg_n_b lna_deg
xtank_b vdd lna_p_b lna_n_b lna_load
xti_b bb_ip_b bb_in_b vcm_b 0 q_term
xtq_b bb_qp_b bb_qn_b vcm_b 0 q_term

.control
set num_threads=1
let vavail = 1
op
ac lin 1 2.44e9 2.44e9

* IMBALANCE, AUX CONNECTED AND OPEN
let imbalance_db = abs(db(v(sec_p_a)) - db(v(sec_n_a)))
let imbalance_deg = 180 - abs(180/pi*cph(v(sec_p_a)/v(sec_n_a)))
let imbalance_open_db = abs(db(v(sec_p_b)) - db(v(sec_n_b)))
let imbalance_open_deg = 180 - abs(180/pi*cph(v(sec_p_b)/v(sec_n_b)))
echo "imbalance_db = $&imbalance_db"
echo "imbalance_deg = $&imbalance_deg"
echo "imbalance_open_db = $&imbalance_open_db"
echo "imbalance_open_deg = $&imbalance_open_deg"

* AUX PART
* Copy B is the transformer's part; A - B is what the aux stages add, compared at
* each injection point.
let aux_tap = v(tap_a) - v(tap_b)
let aux_n = v(sec_n_a) - v(sec_n_b)
let aux_phase_tap_deg = 180/pi*cph(aux_tap/v(tap_b))
let aux_phase_n_deg = 180/pi*cph(aux_n/v(sec_n_b))
let tap_mag = abs(aux_phase_tap_deg)
let n_mag = abs(aux_phase_n_deg)
let aux_phase_deg = (tap_mag + n_mag + abs(tap_mag - n_mag))/2
let aux_gain_db = db(v(sec_p_a) - v(sec_n_a)) - db(v(sec_p_b) - v(sec_n_b))
echo "aux_phase_tap_deg = $&aux_phase_tap_deg"
echo "aux_phase_n_deg = $&aux_phase_n_deg"
echo "aux_phase_deg = $&aux_phase_deg"
echo "aux_gain_db = $&aux_gain_db"

* RF CURRENT PER SIDE PER AVAILABLE VOLT
* read where it leaves the on switches, since the mixer input is inside the core
let gm_rf_ms = 1000*abs(i(vsw_p_a))/vavail
let gm_rf_n_ms = 1000*abs(i(vsw_n_a))/vavail
let gm_tank_ms = 1000*abs(i(vtank_p_a))/vavail
echo "gm_rf_ms = $&gm_rf_ms"
echo "gm_rf_n_ms = $&gm_rf_n_ms"
echo "gm_tank_ms = $&gm_tank_ms"
.endc
.end
