* wake-up with the calibration logic acting, LO running
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/inductors.spice
.include $ROOT/spice/tia.spice
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/sources.spice

.param tclk={1/10.24e6} twake=0.2u
.param flo=2.44e9 tedge=30p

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

* RF INPUT AND LO, FOUR 25% PHASES RUNNING
rrf rf_in 0 50
xlo lo_ip lo_in lo_qp lo_qn lo_running flo={flo} tedge={tedge}

* CHANNEL
* The instances and their order are those of benches/wakeup.sp, so that a sample draws the
* same mismatch in both decks.
xbias iref bias_en lna_en vcm ib_ota ib_dac ib_comp vg_lna vcas vb_cd vb_cs vdd 0 bias
vamm_rf vdd vdd_rf 0
xrf rf_in lo_ip lo_in lo_qp lo_qn bb_ip bb_in vcm vg_lna vcas vb_cd vb_cs lna_en vdd_rf 0 rx_rf
xbb bb_ip bb_in bb_p bb_n vcm ib_ota ib_dac ib_comp bias_en comp_en
+ code5 code4 code3 code2 code1 code0 half strobe comp vdd 0 rx_bb

.control
set num_threads=1
save v(bb_p) v(bb_n) i(vamm_rf) v(strobe) v(ready) v(lna_en) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* The step is held to a third of an LO edge. The print step is an eighth of an LO period,
* because linearize below samples on it.
let tprint = 1/(8*2.44e9)
tran $&tprint 5.5u 0 10p

let vdiff = v(bb_p) - v(bb_n)
let n = length(time) - 1
let twake = 0.2u
let tlo = 1/2.44e9
let tend = time[n]

* offset before trim: one LO period ending just before the first strobe
meas tran t_strobe1 when v(strobe)=0.9 rise=1
let t_pre = t_strobe1 - 5n
let t_pre_start = t_pre - tlo
meas tran vpre avg vdiff from=$&t_pre_start to=$&t_pre
let offset_pre_mv = 1000*vpre

* offset after trim: the last ten LO periods
let t_last = tend - 10*tlo
meas tran vpost avg vdiff from=$&t_last to=$&tend
let offset_signed_mv = 1000*vpost
let offset_trim_mv = abs(offset_signed_mv)

* LO ripple at the output in the last ten periods
meas tran vdiff_max max vdiff from=$&t_last to=$&tend
meas tran vdiff_min min vdiff from=$&t_last to=$&tend
let ripple_pp_mv = 1000*(vdiff_max - vdiff_min)

meas tran t_ready when v(ready)=0.9 rise=1
meas tran t_lna_en when v(lna_en)=0.9 rise=1
let code_final = (v(code5)[n]*32 + v(code4)[n]*16 + v(code3)[n]*8 + v(code2)[n]*4 + v(code1)[n]*2 + v(code0)[n])/v(lna_en)[n]
let searched_inside = (code_final gt 0.5)*(code_final lt 62.5)

* LO-PERIOD AVERAGES
* The settling bands of benches/wakeup.sp are judged on the output and the RF supply current
* averaged over each LO period, since the running LO leaves a ripple on both. Eight samples
* of the linearized run span exactly one period.
* linearize makes a plot of its own, so the results come back through variables.
set tranplot = $curplot
let irf = i(vamm_rf)
linearize vdiff irf
let tlo = 1/2.44e9
let m = length(time) - 8
let m1 = m + 1
let m2 = m + 2
let m3 = m + 3
let m4 = m + 4
let m5 = m + 5
let m6 = m + 6
let m7 = m + 7
let vavg = (vdiff[0,$&m] + vdiff[1,$&m1] + vdiff[2,$&m2] + vdiff[3,$&m3] + vdiff[4,$&m4] + vdiff[5,$&m5] + vdiff[6,$&m6] + vdiff[7,$&m7])/8
let iavg = (irf[0,$&m] + irf[1,$&m1] + irf[2,$&m2] + irf[3,$&m3] + irf[4,$&m4] + irf[5,$&m5] + irf[6,$&m6] + irf[7,$&m7])/8
let tavg = time[0,$&m] + 7*tlo/16
let k_end = length(tavg) - 1

* Each settling time is where the last excursion crosses back into its band, interpolated
* between the averaged points on either side.
let index = vector(length(tavg))
let excess = abs(iavg - iavg[k_end]) - 0.01*abs(iavg[k_end])
let k = vecmax(index*(excess gt 0))
let t_lna_settled = tavg[k]
if excess[k] > 0
  let t_lna_settled = tavg[k] + (tavg[k+1] - tavg[k])*excess[k]/(excess[k] - excess[k+1])
end
let excess = abs(vavg - vavg[k_end]) - 1m
let k = vecmax(index*(excess gt 0))
let t_out_settled = tavg[k]
if excess[k] > 0
  let t_out_settled = tavg[k] + (tavg[k+1] - tavg[k])*excess[k]/(excess[k] - excess[k+1])
end

set t_lna_settled = $&t_lna_settled
set t_out_settled = $&t_out_settled
setplot $tranplot
let t_lna_settled = $t_lna_settled
let t_out_settled = $t_out_settled

let t_done = t_ready
if t_lna_settled > t_done
  let t_done = t_lna_settled
end
if t_out_settled > t_done
  let t_done = t_out_settled
end
let wake_us = 1e6*(t_done - twake)
let ready_us = 1e6*(t_ready - twake)
let lna_margin_us = 1e6*(t_ready - t_lna_settled)
let out_settle_us = 1e6*(t_out_settled - twake)
print code_final searched_inside wake_us ready_us lna_margin_us out_settle_us offset_pre_mv offset_signed_mv offset_trim_mv ripple_pp_mv
.endc
.end
