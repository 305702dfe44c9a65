* model block: TIA output against a differential input current, mixer attached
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
rlna_en lna_en 0 100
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

* RF INPUT AND STATIC LO
* A .dc sweep cannot run the LO, so lo_ip is held on as in the other block decks, and the I quad
* stays closed onto the LNA side.
rrf rf_in 0 50
xlo lo_ip lo_in lo_qp lo_qn lo_static

* CHANNEL
xbias iref bias_en lna_en vcm ib_ota ib_dac ib_comp vg_lna vcas vb_cd vb_cs vdd 0 bias
xrf rf_in lo_ip lo_in lo_qp lo_qn bb_ip bb_in vcm vg_lna vcas vb_cd vb_cs lna_en vdd 0 rx_rf
xbb bb_ip bb_in bb_p bb_n vcm ib_ota ib_dac ib_comp bias_en comp_en
+ code5 code4 code3 code2 code1 code0 half strobe comp vdd 0 rx_bb

* INPUT CURRENT
* positive into bb_ip and out of bb_in, which drives bb_p above bb_n
iin bb_in bb_ip dc 0

.control
set num_threads=1
save v(bb_p) v(bb_n)
dc iin -150u 150u 6u
let vout = v(bb_p) - v(bb_n)
let iin_a = "i-sweep"
let n = length(vout)
let k = 0
while k < n
  let i = iin_a[k]
  let v = vout[k]
  echo "tia_point $&i $&v"
  let k = k + 1
end
.endc
.end
