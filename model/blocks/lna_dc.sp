* model block: LNA differential DC transfer about its bias point
.include header.spice
.include cells.spice
.include $ROOT/spice/inductors.spice
.include $ROOT/benches/sources.spice

.param vd=0

* SUPPLY, REFERENCE AND BIAS
vdd vdd 0 {vdd}
xref iref ref_source
vbias_en bias_en 0 {vdd}
vlna_en lna_en 0 {vdd}
xbias iref bias_en lna_en vcm ib_ota ib_dac ib_comp vg_lna vcas vb_cd vb_cs vdd 0 bias
xloads ib_ota ib_dac ib_comp vdd bias_loads

* GATES
* the bias generator's gate voltage, buffered, plus and minus half the sweep; the drains held at VDD
egate gate_cm 0 vg_lna 0 1
vsweep sweep 0 0
ep sec_p gate_cm sweep 0 0.5
en gate_cm sec_n sweep 0 0.5
vout_p vdd lna_p 0
vout_n vdd lna_n 0

* CORE, RF INPUT GROUNDED, LO STATIC
xlo lo_ip lo_in lo_qp lo_qn lo_static
xcore 0 gate_cm sec_n sec_p sec_n vb_cd vb_cs deg_p deg_n lna_p lna_n vcas lna_en
+ lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn vdd 0 rf_core
xdeg 0 deg_p deg_n lna_deg
rbb_ip bb_ip vcm 10k
rbb_in bb_in vcm 10k
rbb_qp bb_qp vcm 10k
rbb_qn bb_qn vcm 10k

.control
set num_threads=1
dc vsweep -0.2 0.2 0.01
let idiff = i(vout_p) - i(vout_n)
let n = length(idiff)
let k = 0
while k < n
  let v = v(sweep)[k]
  let i = idiff[k]
  echo "dc_point $&v $&i"
  let k = k + 1
end
.endc
.end
