* conversion gain, 2.440 GHz tone phased to the I switches
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/inductors.spice
.include $ROOT/spice/tia.spice
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/sources.spice

.param flo=2.44e9 tedge=30p
.param vavail=1m
.param theta=0
.csparam vavail={vavail}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref iref ref_source

* CONTROLS
rbias_en bias_en benable 100
vbias_en benable 0 {vdd}
rlna_en lna_en lenable 100
vlna_en lenable 0 {vdd}
rcomp_en comp_en 0 100
rstrobe strobe 0 100
rhalf half 0 100
rc5 code5 c5 100
vc5 c5 0 {vdd}
rc4 code4 0 100
rc3 code3 0 100
rc2 code2 0 100
rc1 code1 0 100
rc0 code0 0 100

* RF SOURCE
* open-circuit amplitude is twice the available voltage
vrf rfsrc 0 dc 0 ac {2*vavail} sin(0 {2*vavail} {flo} 0 0 {theta})
rrf rfsrc rf_in 50

* LO, four 25% phases from 50 ohm
* lo_ip is centred on t = 0 mod 1/flo, where the advanced tone puts the switch current's peak
xlo lo_ip lo_in lo_qp lo_qn lo_running flo={flo} tedge={tedge}

* CHANNEL
* ammeters between the mixer and the TIA inputs read the circulating current
xbias iref bias_en lna_en vcm ib_ota ib_dac ib_comp vg_lna vcas vb_cd vb_cs vdd 0 bias
xrf rf_in lo_ip lo_in lo_qp lo_qn mix_ip mix_in vcm vg_lna vcas vb_cd vb_cs lna_en vdd 0 rx_rf
vamm_ip mix_ip bb_ip 0
vamm_in mix_in bb_in 0
xbb bb_ip bb_in bb_p bb_n vcm ib_ota ib_dac ib_comp bias_en comp_en
+ code5 code4 code3 code2 code1 code0 half strobe comp vdd 0 rx_bb

* transimpedance probe, zero except in the 1 MHz .ac
izt bb_in bb_ip dc 0 ac 0

.control
set num_threads=1
save v(bb_p) v(bb_n) i(vamm_ip) i(vamm_in)

* RF phase at the I switches; lo_ip's dc value holds it on for .op and .ac
op
ac lin 1 2.44e9 2.44e9
let isw = i(vamm_ip)
let rf_phase_deg = 180/pi*cph(isw)
let gm_rf_ms = 1000*abs(isw)/vavail
print rf_phase_deg gm_rf_ms
let adv = 90 - rf_phase_deg
set theta_pos = $&adv
let adv = 270 - rf_phase_deg
set theta_neg = $&adv

* TIA transimpedance at 1 MHz, mixer attached
alter vrf ac = 0
alter izt ac = 1
ac lin 1 1e6 1e6
let zt_1mhz_ohm = abs(v(bb_p)-v(bb_n))
print zt_1mhz_ohm
set zt = $&zt_1mhz_ohm

* tone advanced by theta so the switch current peaks at the lo_ip centre
* 300 LO periods; the average runs over the last 100. A 6 ps step reads the 4 ps figure
* to 0.0005 dB in two thirds of the time.
alterparam theta = $theta_pos
reset
tran 2p 122.95n 0 6p
meas tran ip_pos avg i(vamm_ip) from=81.97n to=122.95n
meas tran in_pos avg i(vamm_in) from=81.97n to=122.95n
let ibb_pos = (ip_pos - in_pos)/2
set ibb_pos = $&ibb_pos

* same with the tone inverted, so offsets and self-mixing cancel
alterparam theta = $theta_neg
reset
tran 2p 122.95n 0 6p
meas tran ip_neg avg i(vamm_ip) from=81.97n to=122.95n
meas tran in_neg avg i(vamm_in) from=81.97n to=122.95n
let ibb_neg = (ip_neg - in_neg)/2

let ibb_ua = 1e6*($ibb_pos - ibb_neg)/2
let conv_gain_db = 20*log10(abs(ibb_ua)*1e-6*$zt/vavail)
print ibb_ua conv_gain_db
.endc
.end
