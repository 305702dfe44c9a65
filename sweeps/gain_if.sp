* conversion gain at a 1 MHz IF, 2.441 GHz tone, read by DFT at the TIA output
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/inductors.spice
.include $ROOT/spice/tia.spice
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/sources.spice

.param flo=2.44e9 tedge=30p
.param fif=1e6
.param vavail=1m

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
vrf rfsrc 0 dc 0 sin(0 {2*vavail} {flo+fif})
rrf rfsrc rf_in 50

* LO, four 25% phases from 50 ohm
xlo lo_ip lo_in lo_qp lo_qn lo_running flo={flo} tedge={tedge}

* CHANNEL
xbias iref bias_en lna_en vcm ib_ota ib_dac ib_comp vg_lna vcas vb_cd vb_cs vdd 0 bias
xrf rf_in lo_ip lo_in lo_qp lo_qn bb_ip bb_in vcm vg_lna vcas vb_cd vb_cs lna_en vdd 0 rx_rf
xbb bb_ip bb_in bb_p bb_n vcm ib_ota ib_dac ib_comp bias_en comp_en
+ code5 code4 code3 code2 code1 code0 half strobe comp vdd 0 rx_bb

.control
set num_threads=1
save v(bb_p) v(bb_n)

* The step limit is that of benches/gain.sp. The run ends one IF period after 0.5 us, more
* than six TIA time constants at tt.
tran 5p 1.5u 0 6p

let vdiff = v(bb_p) - v(bb_n)
linearize vdiff
let fif = 1e6
let vavail = 1m
let dt = time[1] - time[0]
let wc = cos(2*pi*fif*time)
let ws = sin(2*pi*fif*time)

* DFT over the last IF period
* The window's ends sit half a step off the grid, so that it holds exactly one period of points.
let inside = (time gt 0.5u - dt/2)*(time lt 1.5u - dt/2)
let part_re = 2*mean(vdiff*wc*inside)/mean(inside)
let part_im = -2*mean(vdiff*ws*inside)/mean(inside)
let out_amp_mv = 1000*sqrt(part_re^2 + part_im^2)
let gain_if_db = 20*log10(out_amp_mv*1e-3/vavail)

* the same over the period from 0.4 us, where the start-up is 5 time constants old
let inside = (time gt 0.4u - dt/2)*(time lt 1.4u - dt/2)
let early_re = 2*mean(vdiff*wc*inside)/mean(inside)
let early_im = -2*mean(vdiff*ws*inside)/mean(inside)
let early_db = 20*log10(sqrt(early_re^2 + early_im^2)/vavail)
let settle_db = gain_if_db - early_db

let inside = (time gt 0.5u - dt/2)*(time lt 1.5u - dt/2)
let out_dc_mv = 1000*mean(vdiff*inside)/mean(inside)
print out_amp_mv gain_if_db settle_db out_dc_mv
.endc
.end
