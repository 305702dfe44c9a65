* model block: bias and baseband start-up from power-down
.include header.spice
.include cells.spice
.include $ROOT/spice/tia.spice
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/sources.spice

* SUPPLY, REFERENCE AND CONTROLS
vdd vdd 0 {vdd}
xref iref ref_source
vbias_en bias_en 0 pwl(0 0 100n 0 101n {vdd})
vlna_en lna_en 0 0
vcomp_en comp_en 0 0
vstrobe strobe 0 0
vhalf half 0 {vdd}
vc5 code5 0 {vdd}
vc4 code4 0 0
vc3 code3 0 0
vc2 code2 0 0
vc1 code1 0 0
vc0 code0 0 0

* BASEBAND, bias lines through ammeters
xbias iref bias_en lna_en vcm ib_ota_b ib_dac_b ib_comp_b vg_lna vcas vb_cd vb_cs vdd 0 bias
vm_ota ib_ota_b ib_ota 0
vm_dac ib_dac_b ib_dac 0
xbb bb_ip bb_in bb_p bb_n vcm ib_ota ib_dac ib_comp_b bias_en comp_en
+ code5 code4 code3 code2 code1 code0 half strobe comp vdd 0 rx_bb

* Q-SIDE TERMINATION, on vcm as in rx_rf
xqterm bb_qp bb_qn vcm 0 q_term

.control
set num_threads=1
save v(vcm) v(bb_p) v(bb_n) i(vm_ota) i(vm_dac) v(vg_lna)
tran 1n 1.6u
let cm = (v(bb_p) + v(bb_n))/2
let n = length(time) - 1
let last = 0
foreach sig v(vcm) i(vm_ota) i(vm_dac) cm v(vg_lna)
  let x = $sig
  let xf = x[n]
  let outside = abs(x - xf) gt 0.01*abs(xf)
  let t_out = vecmax(time*outside)
  if t_out > last
    let last = t_out
  end
end
let t_bias_ns = (last - 100n)*1e9
echo "block t_bias_ns $&t_bias_ns"
.endc
.end
