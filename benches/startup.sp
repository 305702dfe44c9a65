* bias and TIA start-up from power-down
.include $ROOT/spice/tia.spice
.include $ROOT/benches/sources.spice

.param en_start=0 init_high=0 t_en=0.2u
.param tia_init={init_high*vdd}

* gear: trapezoidal ringing on the probe currents reads as unsettled bias
.option method=gear

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref iref ref_source

* CONTROLS
vbias_en benable 0 pulse({vdd*en_start} {vdd} {t_en} 100p 100p 1 2)
rbias_en benable en 50
rlna_en lna_en 0 50
rstrobe strobe 0 50

* BIAS, with current probes on the block pins
xbias iref en lna_en vcm ib_ota ib_dac ib_comp vg_lna vcas vb_cd vb_cs vdd 0 bias
vm_ota ib_ota ib_ota_pin 0
vm_dac ib_dac ib_dac_pin 0
vm_comp ib_comp ib_comp_pin 0

* TIA
xtia in_p in_n out_p out_n vcm ib_ota_pin en vdd 0 tia

* LOADS
xcomp out_p out_n strobe comp_out ib_comp_pin en vdd 0 comparator
ccomp_out comp_out 0 5f
* DAC at mid-scale with the half unit on, the first trial of the search
vcode5 code5_drive 0 {vdd}
rcode5 code5_drive code5 50
rcode4 code4 0 50
rcode3 code3 0 50
rcode2 code2 0 50
rcode1 code1 0 50
rcode0 code0 0 50
vhalf half_drive 0 {vdd}
rhalf half_drive half 50
xdac code5 code4 code3 code2 code1 code0 half dac_p dac_n ib_dac_pin en vdd 0 dac
vm_dac_p dac_p in_p 0
vm_dac_n dac_n in_n 0
* mixer replica with lo_ip static: on switch and coupling cap into the LNA tank (AC ground at vdd)
rmix_p in_p mix_p 50
cmix_p mix_p vdd 2p
rmix_n in_n mix_n 50
cmix_n mix_n vdd 2p
* Q-side termination on vcm, as rx_rf places it; the Q quad is off with every LO phase low
xqterm bb_qp bb_qn vcm 0 q_term

* the second run starts with every TIA node at the value below
.ic v(in_p)={tia_init} v(in_n)={tia_init} v(out_p)={tia_init} v(out_n)={tia_init}

.control
set num_threads=1
save v(vcm) v(out_p) v(out_n) i(vm_ota) i(vm_dac) i(vm_comp) i(vm_dac_p) i(vm_dac_n) @m.xtia.xota.xm11.msky130_fd_pr__pfet_01v8[id]

* RUN 1: POWER-DOWN TO ENABLED
tran 1n 4u
let t_en = 0.2u
let cm = (v(out_p) + v(out_n))/2
let tail = @m.xtia.xota.xm11.msky130_fd_pr__pfet_01v8[id]
let n = length(time) - 1
let last = 0
foreach sig v(vcm) i(vm_ota) i(vm_dac) i(vm_comp) i(vm_dac_p) i(vm_dac_n) tail cm
  let x = $sig
  let xf = x[n]
  let outside = abs(x - xf) gt 0.01*abs(xf)
  let t_out = vecmax(time*outside)
  if t_out > last
    let last = t_out
  end
end
let settle_us = (last - t_en)*1e6
echo "settle_us = $&settle_us"
let ib_ota_ua = abs(i(vm_ota)[n])*1e6
let ib_dac_ua = abs(i(vm_dac)[n])*1e6
let ib_comp_ua = abs(i(vm_comp)[n])*1e6
let tail_ua = abs(tail[n])*1e6
let out_cm_v = cm[n]
echo "ib_ota_ua = $&ib_ota_ua"
echo "ib_dac_ua = $&ib_dac_ua"
echo "ib_comp_ua = $&ib_comp_ua"
echo "tail_ua = $&tail_ua"
echo "out_cm_v = $&out_cm_v"

* RUN 2: ENABLED, TIA NODES STARTING AT VDD
alterparam en_start=1
alterparam init_high=1
reset
tran 1n 3u
let cm = (v(out_p) + v(out_n))/2
let n = length(time) - 1
let cmf = cm[n]
let outside = abs(cm - cmf) gt 0.01*abs(cmf)
let settle_vdd_us = vecmax(time*outside)*1e6
let stuck_high = cmf gt 0.5
let out_cm_vdd_v = cmf
echo "settle_vdd_us = $&settle_vdd_us"
echo "stuck_high = $&stuck_high"
echo "out_cm_vdd_v = $&out_cm_vdd_v"
.endc
.end
