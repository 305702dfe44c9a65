* model block: balun and LNA at 2.44 GHz, TIA transimpedance and input impedance
.include header.spice
.include cells.spice
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/inductors.spice
.include $ROOT/spice/tia.spice
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/sources.spice

* SUPPLY, REFERENCE AND CONTROLS
vdd vdd 0 {vdd}
xref iref ref_source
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

* RF SOURCE AND STATIC LO, lo_ip on
vrf rfsrc 0 dc 0 ac 2
rrf rfsrc rf_in 50
xlo lo_ip lo_in lo_qp lo_qn lo_static

* CHANNEL
xbias iref bias_en lna_en vcm ib_ota ib_dac ib_comp vg_lna vcas vb_cd vb_cs vdd 0 bias
xrf rf_in lo_ip lo_in lo_qp lo_qn mix_ip mix_in vcm vg_lna vcas vb_cd vb_cs lna_en vdd 0 rx_rf
vamm_ip mix_ip bb_ip 0
vamm_in mix_in bb_in 0
xbb bb_ip bb_in bb_p bb_n vcm ib_ota ib_dac ib_comp bias_en comp_en
+ code5 code4 code3 code2 code1 code0 half strobe comp vdd 0 rx_bb
izt bb_in bb_ip dc 0 ac 0

.control
set num_threads=1
op
ac lin 1 2.44e9 2.44e9
let isw = i(vamm_ip)
let vgate = v(xrf.sec_p) - v(xrf.sec_n)
let vmix = v(xrf.lna_p) - v(xrf.lna_n)
let gm_rf = abs(isw)
let gate_gain = abs(vgate)
let y_mix = abs(isw/vmix)
echo "block gm_rf_s $&gm_rf"
echo "block gate_gain $&gate_gain"
echo "block y_mix_s $&y_mix"

alter vrf ac = 0
alter izt ac = 1
foreach f 1e5 3e5 1e6 2e6 4e6
  ac lin 1 $f $f
  let zt = abs(v(bb_p) - v(bb_n))
  echo "zt_point $f $&zt"
end
ac lin 1 1e6 1e6
let zin = abs(v(bb_ip) - v(bb_in))
let zt1 = abs(v(bb_p) - v(bb_n))
echo "block zin_ohm $&zin"
echo "block zt_1mhz_ohm $&zt1"
ac lin 1 1e3 1e3
let zin_dc = abs(v(bb_ip) - v(bb_in))
echo "block zin_dc_ohm $&zin_dc"
.endc
.end
