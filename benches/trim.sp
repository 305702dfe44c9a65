* offset trim range and mid-scale carry step
.include $ROOT/spice/tia.spice
.include $ROOT/benches/sources.spice

.param code=32 half_on=0
.param b5={floor(code/32)} b4={floor(code/16)-2*floor(code/32)}
.param b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
xref iref ref_source

* BIAS, AS DURING THE SEARCH
rbias_en bias_en benable 100
vbias_en benable 0 {vdd}
rlna_en lna_en 0 100
xbias iref bias_en lna_en vcm ib_ota ib_dac ib_comp vg_lna vcas vb_cd vb_cs vdd 0 bias

* CODE LINES AND HALF UNIT
vc5 c5 0 {vdd*b5}
vc4 c4 0 {vdd*b4}
vc3 c3 0 {vdd*b3}
vc2 c2 0 {vdd*b2}
vc1 c1 0 {vdd*b1}
vc0 c0 0 {vdd*b0}
rc5 c5 code5 100
rc4 c4 code4 100
rc3 c3 code3 100
rc2 c2 code2 100
rc1 c1 code1 100
rc0 c0 code0 100
vhalf halfsrc 0 {vdd*half_on}
rhalf halfsrc half 100

xdac code5 code4 code3 code2 code1 code0 half bb_ip bb_in ib_dac bias_en vdd 0 dac
xtia bb_ip bb_in bb_p bb_n vcm ib_ota bias_en vdd 0 tia

.control
set num_threads=1
save bb_p bb_n

* each operating point is a plot of its own, so the outputs are carried in variables
op
let out = v(bb_p) - v(bb_n)
set out32 = "$&out"
alterparam code=31
reset
op
let out = v(bb_p) - v(bb_n)
set out31 = "$&out"
alterparam code=0
reset
op
let out = v(bb_p) - v(bb_n)
set out0 = "$&out"
alterparam code=63
reset
op
let out = v(bb_p) - v(bb_n)
set out63 = "$&out"

* half unit on at mid-scale, as during the search
alterparam code=32
alterparam half_on=1
reset
op
let out = v(bb_p) - v(bb_n)
set out32h = "$&out"

let range_pos_mv = 1000*($out63 - $out32)
let range_neg_mv = 1000*($out32 - $out0)
let carry_step_mv = 1000*($out32 - $out31)
let lsb_mv = 1000*($out63 - $out0)/63
let mid_mv = 1000*$out32
let half_step_mv = 1000*($out32h - $out32)
print range_pos_mv range_neg_mv carry_step_mv lsb_mv mid_mv half_step_mv
.endc
.end
