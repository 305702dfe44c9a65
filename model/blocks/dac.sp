* model block: DAC step, half unit and range at the TIA output, mixer detached
.include header.spice
.include cells.spice
.include $ROOT/spice/tia.spice
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/sources.spice

* SUPPLY, REFERENCE AND CONTROLS
vdd vdd 0 {vdd}
xref iref ref_source
vbias_en bias_en 0 {vdd}
vlna_en lna_en 0 0
vcomp_en comp_en 0 0
vstrobe strobe 0 0
vhalf half 0 0
vc5 code5 0 {vdd}
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

* BASEBAND
xbias iref bias_en lna_en vcm ib_ota ib_dac ib_comp vg_lna vcas vb_cd vb_cs vdd 0 bias
xbb bb_ip bb_in bb_p bb_n vcm ib_ota ib_dac ib_comp bias_en comp_en
+ code5 code4 code3 code2 code1 code0 half strobe comp vdd 0 rx_bb

.control
set num_threads=1
op
let vsup = v(vdd)
set high = "$&vsup"
let v32 = v(bb_p) - v(bb_n)
echo "block code32_v $&v32"
alter vhalf dc = $high
op
let v = v(bb_p) - v(bb_n)
echo "block code32_half_v $&v"
alter vhalf dc = 0
foreach node vc4 vc3 vc2 vc1 vc0
  alter $node dc = $high
end
op
let v = v(bb_p) - v(bb_n)
echo "block code63_v $&v"
foreach node vc5 vc4 vc3 vc2 vc1 vc0
  alter $node dc = 0
end
op
let v = v(bb_p) - v(bb_n)
echo "block code0_v $&v"
.endc
.end
