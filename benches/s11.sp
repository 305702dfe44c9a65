* input match of the front end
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
* open-circuit amplitude 2 V, so the available voltage is 1 V and s11 = v(rf_in) - 1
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
let vavail = 1
save v(rf_in) i(vamm_ip) v(vg_lna) v(vcas) v(vb_cd) v(vb_cs) v(vcm)
op
print v(vg_lna) v(vcas) v(vb_cd) v(vb_cs) v(vcm)

ac lin 16 2.405e9 2.48e9
let s11 = db(v(rf_in)/vavail - 1)
let s11_max_db = vecmax(s11)
echo "s11_max_db = $&s11_max_db"

ac lin 1 2.44e9 2.44e9
let s11_2g44 = db(v(rf_in)/vavail - 1)
let gm_rf = 1000*abs(i(vamm_ip))/vavail
let s11_2g44_db = s11_2g44
let gm_rf_ms = gm_rf
echo "s11_2g44_db = $&s11_2g44_db"
echo "gm_rf_ms = $&gm_rf_ms"

* WIDE BAND
* The aux stages feed back to rf_in through the transformer, so the input must not
* turn into a negative resistance anywhere from 0.1 to 10 GHz.
ac dec 50 1e8 1e10
let s11_wide = db(v(rf_in)/vavail - 1)
let s11_wide_max_db = vecmax(s11_wide)
echo "s11_wide_max_db = $&s11_wide_max_db"
wrdata s11_wide.txt s11_wide
.endc
.end
