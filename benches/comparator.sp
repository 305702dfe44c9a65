* comparator input offset
.include $ROOT/benches/sources.spice
.param tclk={1/10.24e6} tedge=0.5n
.param cm=0.25 span=24m ncycles=120 tstart=1u
.param tramp={ncycles*tclk}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref iref ref_source

* BIAS, AS DURING THE SEARCH
rbias_en bias_en benable 100
vbias_en benable 0 {vdd}
rlna_en lna_en 0 100
xbias iref bias_en lna_en vcm ib_ota ib_dac ib_comp vg_lna vcas vb_cd vb_cs vdd 0 bias

* INPUT RAMP
* Both sides move about the 0.25 V common mode. One decision per clock, so the
* step per decision is span/ncycles.
vinp inp_src 0 pwl(0 {cm-span/4} {tstart} {cm-span/4} {tstart+tramp} {cm+span/4})
vinn inn_src 0 pwl(0 {cm+span/4} {tstart} {cm+span/4} {tstart+tramp} {cm-span/4})
rinp inp_src in_p 200
rinn inn_src in_n 200

* STROBE AND ENABLE FROM THE LOGIC
vstrobe strobe_src 0 pulse(0 {vdd} {tstart-tclk/4} {tedge} {tedge} {tclk/2-tedge} {tclk})
rstrobe strobe_src strobe 100
rcomp_en comp_en cenable 100
vcomp_en cenable 0 {vdd}

vdd_comp vdd_comp 0 {vdd}
xdut in_p in_n strobe out ib_comp comp_en vdd_comp 0 comparator
cout out 0 5f

* The latch resolves within 2 ns of the strobe. Coarser steps or the default
* reltol there bias the decision by several millivolts.
.option reltol=1e-4

.control
set num_threads=1
save in_p in_n out strobe vdd i(vdd_comp)
tran 0.2n 12.95u 0 0.5n

* first rising decision after the ramp starts; these numbers repeat the .param values
let tclk = 1/10.24e6
let tstart = 1u
let step = 24m/120
let vhalf = v(vdd)[0]/2
let vdiff = v(in_p) - v(in_n)
meas tran t_flip when v(out)=$&vhalf rise=1 td=1u
meas tran v_flip find vdiff at=t_flip
let offset_mv = 1000*(v_flip - step/2)
let t_strobe = tstart - tclk/4 + 0.25n + floor((t_flip - tstart + tclk/4)/tclk)*tclk
let decide_ns = 1e9*(t_flip - t_strobe)
meas tran i_comp avg i(vdd_comp) from=2u to=12u
let comp_ua = -1e6*i_comp
print offset_mv decide_ns comp_ua
.endc
.end
