* running-offset block: comparator offset on its own TIA, 1 mV steps
.include header.spice
.include cells.spice
.include $ROOT/spice/tia.spice
.include $ROOT/benches/sources.spice

.param tclk={1/10.24e6} tstart=0.3u
.param span=24m ncycles=24 rinj=100k rf_nom=2.5k
.param tramp={ncycles*tclk}
.param vinj={span/2*rinj/(2*rf_nom)}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref iref ref_source

* BIAS, AS DURING THE SEARCH
rbias_en bias_en benable 100
vbias_en benable 0 {vdd}
rlna_en lna_en 0 100
xbias iref bias_en lna_en vcm ib_ota ib_dac ib_comp vg_lna vcas vb_cd vb_cs vdd 0 bias

* LOGIC-LIKE DRIVERS
* The strobe and the enable pass through the same bridges as the wake-up bench's
* logic outputs.
vstrobe strobe_a 0 pulse(0 {vdd} {tclk/4} 0.5n 0.5n {tclk/2-0.5n} {tclk})
vhigh high_a 0 {vdd}
ain [strobe_a high_a] [strobe_d high_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
aout [strobe_d high_d] [strobe comp_en] to_cells
.model to_cells dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=0.2n t_fall=0.2n

* TIA
xtia in_p in_n bb_p bb_n vcm ib_ota bias_en vdd 0 tia

* INPUT RAMP
* Opposite currents into the TIA inputs sweep bb_p - bb_n by about span, 1 mV a strobe,
* which is fine against the OTA's offset gain with the LO running. The flip is read at the
* comparator's own inputs, so Rf and the TIA offset do not enter.
vramp_p ramp_p 0 pwl(0 {0.25-vinj} {tstart} {0.25-vinj} {tstart+tramp} {0.25+vinj})
vramp_n ramp_n 0 pwl(0 {0.25+vinj} {tstart} {0.25+vinj} {tstart+tramp} {0.25-vinj})
rinj_p ramp_p in_p {rinj}
rinj_n ramp_n in_n {rinj}

* COMPARATOR
xdut bb_p bb_n strobe out ib_comp comp_en vdd 0 comparator
cout out 0 5f

* The latch resolves within a few ns of the strobe. Coarser steps or the default
* reltol there bias the decision by several millivolts.
.option reltol=1e-4
.csparam tclk={tclk} tstart={tstart} vflip={vdd/2}

.control
set num_threads=1
save bb_p bb_n out strobe

stop when time > 0.5u when v(out) > $&vflip
tran 0.2n 3u 0 0.5n

let vdiff = v(bb_p) - v(bb_n)
meas tran t_strobe0 when v(strobe)=$&vflip rise=1
meas tran t_flip when v(out)=$&vflip rise=1 td=$&tstart
let t_last = t_strobe0 + floor((t_flip - t_strobe0)/tclk)*tclk - 1n
let t_prior = t_last - tclk
meas tran v_last find vdiff at=$&t_last
meas tran v_prior find vdiff at=$&t_prior
let flip = (v_last + v_prior)/2
echo "block flip_v $&flip"
let step = v_last - v_prior
echo "block step_v $&step"
.endc
.end
