* running-offset block: mixer and TIA with the LO running, LNA off, DAC at mid-scale with the half unit
.include header.spice
.include cells.spice
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/inductors.spice
.include $ROOT/spice/tia.spice
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/sources.spice

.param flo=2.44e9 tedge=30p
.param vos=0

* SUPPLY, REFERENCE AND CONTROLS
* bias on, LNA off, code 100000 with the half unit, as at the first strobe of the search
vdd vdd 0 {vdd}
xref iref ref_source
rbias_en bias_en benable 100
vbias_en benable 0 {vdd}
rlna_en lna_en 0 100
rcomp_en comp_en 0 100
rstrobe strobe 0 100
rhalf half halfsrc 100
vhalf halfsrc 0 {vdd}
rc5 code5 c5 100
vc5 c5 0 {vdd}
rc4 code4 0 100
rc3 code3 0 100
rc2 code2 0 100
rc1 code1 0 100
rc0 code0 0 100

* RF INPUT AND LO
rrf rf_in 0 50
xlo lo_ip lo_in lo_qp lo_qn lo_running flo={flo} tedge={tedge}

* CHANNEL
* The TIA is placed from its parts so that a test offset can stand at the OTA's in_p gate.
xbias iref bias_en lna_en vcm ib_ota ib_dac ib_comp vg_lna vcas vb_cd vb_cs vdd 0 bias
xrf rf_in lo_ip lo_in lo_qp lo_qn mix_ip mix_in vcm vg_lna vcas vb_cd vb_cs lna_en vdd 0 rx_rf
vamm_ip mix_ip bb_ip 0
vamm_in mix_in bb_in 0
vos gate_p bb_ip {vos}
xota gate_p bb_in bb_p bb_n vcm ib_ota bias_en vdd 0 ota
xnet bb_ip bb_in bb_p bb_n 0 tia_network
xdac code5 code4 code3 code2 code1 code0 half bb_ip bb_in ib_dac bias_en vdd 0 dac
xcomp bb_p bb_n strobe comp ib_comp comp_en vdd 0 comparator
cout comp 0 5f

* transimpedance probe, zero except in the 1 kHz .ac
izt bb_in bb_ip dc 0 ac 0

.control
set num_threads=1
save i(vamm_ip) i(vamm_in) v(bb_ip) v(bb_in) v(bb_p) v(bb_n)

* static offset, lo_ip held on by its dc value, so the coupled quad carries no DC
op
let v_static = v(bb_p) - v(bb_n)
let v_in = v(bb_ip) - v(bb_in)
set v_static = "$&v_static"
set v_in = "$&v_in"

* Z_T at 1 kHz
alter izt ac = 1
ac lin 1 1e3 1e3
let zt = abs(v(bb_p) - v(bb_n))
set zt = "$&zt"

* LO RUNNING
* 40 LO periods, averaged over the last 20; longer runs move the conductance by 0.5%
tran 2p 16.393n 0 4p
meas tran ip0 avg i(vamm_ip) from=8.197n to=16.393n
meas tran in0 avg i(vamm_in) from=8.197n to=16.393n
meas tran vp0 avg v(bb_ip) from=8.197n to=16.393n
meas tran vn0 avg v(bb_in) from=8.197n to=16.393n
let i0 = (ip0 - in0)/2
let v0 = vp0 - vn0
set i0 = "$&i0"
set v0 = "$&v0"

* 2 mV test offset at the OTA gate
alterparam vos = 2m
reset
tran 2p 16.393n 0 4p
meas tran ip1 avg i(vamm_ip) from=8.197n to=16.393n
meas tran in1 avg i(vamm_in) from=8.197n to=16.393n
meas tran vp1 avg v(bb_ip) from=8.197n to=16.393n
meas tran vn1 avg v(bb_in) from=8.197n to=16.393n
let i1 = (ip1 - in1)/2
let v1 = vp1 - vn1

echo "block static_v $v_static"
echo "block input_v $v_in"
echo "block zt0_ohm $zt"
echo "block circulating_0_a $i0"
echo "block input_0_v $v0"
echo "block circulating_1_a $&i1"
echo "block input_1_v $&v1"
.endc
.end
