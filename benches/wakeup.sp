* wake-up with the calibration logic acting, LO static
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/inductors.spice
.include $ROOT/spice/tia.spice
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/sources.spice

.param tclk={1/10.24e6} twake=0.2u
.param inject_ua=0

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref iref ref_source

* CLOCK, RESET AND WAKE
vclk clk_a 0 pulse(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
vrst rst_a 0 pwl(0 0 50n 0 51n {vdd})
vwake wake_a 0 pwl(0 0 {twake} 0 {twake+1n} {vdd})
ain [clk_a rst_a wake_a comp] [clk rst_n wake comp_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* LOGIC, override off so that the search runs
aovr [0 0 0 0 0 0 0] [ovr ci5 ci4 ci3 ci2 ci1 ci0] to_logic
acal [clk rst_n wake comp_d ovr ci5 ci4 ci3 ci2 ci1 ci0] [bias_en_d lna_en_d comp_en_d strobe_d c5_d c4_d c3_d c2_d c1_d c0_d half_d ready_d] cal_ctrl
.model cal_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cal_ctrl.vvp"]

* LOGIC OUTPUTS INTO THE CELLS' OWN INVERTERS
aout [bias_en_d lna_en_d comp_en_d strobe_d c5_d c4_d c3_d c2_d c1_d c0_d half_d ready_d]
+ [bias_en lna_en comp_en strobe code5 code4 code3 code2 code1 code0 half ready] to_cells
.model to_cells dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.2n t_fall=0.2n
cready ready 0 5f

* RF INPUT AND LO, STATIC WITH ONE PHASE ON
rrf rf_in 0 50
xlo lo_ip lo_in lo_qp lo_qn lo_static

* CHANNEL
* the RF section has its own supply ammeter, so the LNA current can be held settled before ready
xbias iref bias_en lna_en vcm ib_ota ib_dac ib_comp vg_lna vcas vb_cd vb_cs vdd 0 bias
vamm_rf vdd vdd_rf 0
xrf rf_in lo_ip lo_in lo_qp lo_qn bb_ip bb_in vcm vg_lna vcas vb_cd vb_cs lna_en vdd_rf 0 rx_rf
xbb bb_ip bb_in bb_p bb_n vcm ib_ota ib_dac ib_comp bias_en comp_en
+ code5 code4 code3 code2 code1 code0 half strobe comp vdd 0 rx_bb

* extra offset as a baseband current into the TIA, zero unless a run sets it
ioff bb_in bb_ip {inject_ua*1u}

.control
set num_threads=1
save v(bb_p) v(bb_n) i(vamm_rf) v(strobe) v(ready) v(lna_en) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* The step may grow to 5 ns between events. The clock edges and the latch's own
* dynamics keep it short where the comparator decides.
tran 0.5n 6u 0 20n

let vdiff = v(bb_p) - v(bb_n)
let n = length(time) - 1
let twake = 0.2u

* offset before trim: mid-scale with the half unit, just before the first strobe
meas tran t_strobe1 when v(strobe)=0.9 rise=1
let t_pre = t_strobe1 - 5n
meas tran vpre find vdiff at=$&t_pre
let offset_pre_mv = 1000*vpre

* offset after trim, at the end of the run
let offset_signed_mv = 1000*vdiff[n]
let offset_trim_mv = abs(offset_signed_mv)

* ready, LNA current and output settling
meas tran t_ready when v(ready)=0.9 rise=1
meas tran t_lna_en when v(lna_en)=0.9 rise=1
* Each settling time is where the last excursion crosses back into its band, interpolated
* between the time points on either side, so that it does not depend on the step.
let index = vector(length(time))
let irf = i(vamm_rf)
let excess = abs(irf - irf[n]) - 0.01*abs(irf[n])
let k = vecmax(index*(excess gt 0))
let t_lna_settled = time[k]
if excess[k] > 0
  let t_lna_settled = time[k] + (time[k+1] - time[k])*excess[k]/(excess[k] - excess[k+1])
end
let excess = abs(vdiff - vdiff[n]) - 1m
let k = vecmax(index*(excess gt 0))
let t_out_settled = time[k]
if excess[k] > 0
  let t_out_settled = time[k] + (time[k+1] - time[k])*excess[k]/(excess[k] - excess[k+1])
end

let t_done = t_ready
if t_lna_settled > t_done
  let t_done = t_lna_settled
end
if t_out_settled > t_done
  let t_done = t_out_settled
end
let wake_us = 1e6*(t_done - twake)
let ready_us = 1e6*(t_ready - twake)
let lna_settle_us = 1e6*(t_lna_settled - t_lna_en)
let lna_margin_us = 1e6*(t_ready - t_lna_settled)
let code_final = (v(code5)[n]*32 + v(code4)[n]*16 + v(code3)[n]*8 + v(code2)[n]*4 + v(code1)[n]*2 + v(code0)[n])/v(lna_en)[n]
wrdata wakeup_wave.txt vdiff v(strobe) v(ready)
print code_final wake_us ready_us lna_settle_us lna_margin_us offset_pre_mv offset_signed_mv offset_trim_mv
.endc
.end
