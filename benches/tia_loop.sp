* TIA differential and common-mode loop gain
.include $ROOT/spice/tia.spice
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/inductors.spice
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/sources.spice

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref iref ref_source

* CONTROLS
* static levels through the source resistance; an edge does not enter an .ac run
ven benable 0 {vdd}
rbias_en benable en 50
rlna_en lna_en 0 50
rstrobe strobe 0 50
rhalf half 0 50
vcode5 c5 0 {vdd}
rcode5 c5 code5 50
rcode4 code4 0 50
rcode3 code3 0 50
rcode2 code2 0 50
rcode1 code1 0 50
rcode0 code0 0 50

* BIAS
xbias iref en lna_en vcm ib_ota ib_dac ib_comp vg_lna vcas vb_cd vb_cs vdd 0 bias

* RF SECTION AS THE SOURCE, LNA OFF, LO STATIC WITH lo_ip HIGH
rrf rf_in 0 50
xlo lo_ip lo_in lo_qp lo_qn lo_static
xrf rf_in lo_ip lo_in lo_qp lo_qn in_p in_n vcm vg_lna vcas vb_cd vb_cs lna_en vdd 0 rx_rf

* DAC AT THE INPUTS, MID-SCALE
xdac code5 code4 code3 code2 code1 code0 half in_p in_n ib_dac en vdd 0 dac

* COMPARATOR AT THE OUTPUTS
xcomp out_p out_n strobe comp_out ib_comp en vdd 0 comparator
ccomp_out comp_out 0 5f

* OTA WITH THE LOOP OPENED AT ITS GATES
* The feedback network keeps its own input node; the OTA gate (about 0.6 pF) is
* missing from it, against 42 pF of Cf and shunt capacitance.
xota gate_p gate_n out_p out_n vcm_ota ib_ota en vdd 0 ota
xnet in_p in_n out_p out_n 0 tia_network
lbreak_p in_p gate_p 1e3
lbreak_n in_n gate_n 1e3
cbreak_p gate_p inj_p 1
cbreak_n gate_n inj_n 1
vinj_p inj_p 0 dc 0 ac 0.5
einj_n inj_n 0 inj_p 0 -1

* CM reference injection: the CMFB compares its sense node with vcm at unity
* feedback, so its loop gain is H/(1 - H) with H from vcm to the sense node.
vcm_ac vcm_ota vcm dc 0 ac 0

.control
set num_threads=1
save v(in_p) v(in_n) v(gate_p) v(gate_n) v(xota.cm_sense)

* DIFFERENTIAL LOOP
ac dec 40 1e3 3e9
let t_dm = -(v(in_p) - v(in_n))/(v(gate_p) - v(gate_n))
let t_dm_db = db(t_dm)
let t_dm_ph = cph(t_dm)*180/pi
meas ac ugf_dm when t_dm_db=0 cross=1
meas ac ph_dm find t_dm_ph at=ugf_dm
let pm_dm_deg = 180 + ph_dm
let ugf_dm_mhz = ugf_dm/1e6
let t_dm_dc_db = t_dm_db[0]
echo "pm_dm_deg = $&pm_dm_deg"
echo "ugf_dm_mhz = $&ugf_dm_mhz"
echo "t_dm_dc_db = $&t_dm_dc_db"

* COMMON-MODE LOOP
alter vinj_p ac=0
alter vcm_ac ac=1
ac dec 40 1e3 3e9
let h_cm = v(xota.cm_sense)
let t_cm = h_cm/(1 - h_cm)
let t_cm_db = db(t_cm)
let t_cm_ph = cph(t_cm)*180/pi
meas ac ugf_cm when t_cm_db=0 cross=1
meas ac ph_cm find t_cm_ph at=ugf_cm
let pm_cm_deg = 180 + ph_cm
let ugf_cm_mhz = ugf_cm/1e6
let t_cm_dc_db = t_cm_db[0]
echo "pm_cm_deg = $&pm_cm_deg"
echo "ugf_cm_mhz = $&ugf_cm_mhz"
echo "t_cm_dc_db = $&t_cm_dc_db"
.endc
.end
