* receive power and power-down current
.include $ROOT/spice/transformer.spice
.include $ROOT/spice/inductors.spice
.include $ROOT/spice/tia.spice
.include $ROOT/spice/rx_channel.spice
.include $ROOT/benches/sources.spice

.param flo=2.44e9 tedge=30p
.param on=1

* SUPPLY AND REFERENCE
* the reference and the LO drivers have supplies of their own, so vdd carries the channel alone
vdd vdd 0 {vdd}
xref iref ref_source vref={1.2*on}

* CONTROLS
rbias_en bias_en benable 100
vbias_en benable 0 {vdd*on}
rlna_en lna_en lenable 100
vlna_en lenable 0 {vdd*on}
rcomp_en comp_en 0 100
rstrobe strobe 0 100
rhalf half 0 100
rc5 code5 c5 100
vc5 c5 0 {vdd*on}
rc4 code4 0 100
rc3 code3 0 100
rc2 code2 0 100
rc1 code1 0 100
rc0 code0 0 100

* RF INPUT, TERMINATED
rrf rf_in 0 50

* LO, four 25% phases from 50 ohm, held low in power-down
xlo lo_ip lo_in lo_qp lo_qn lo_running flo={flo} tedge={tedge} on={on}

xrx rf_in lo_ip lo_in lo_qp lo_qn iref bias_en lna_en comp_en
+ code5 code4 code3 code2 code1 code0 half strobe comp bb_p bb_n vdd 0 rx_channel

* The comparator's output latch has a balanced operating point, where it draws about 80 uA,
* and the solver lands on it in power-down. The latch is held set while the operating point
* is found: to the state that the receive run falls into within 1 ns, and in power-down to
* the one that the figures of record hold. A .nodeset was not enough at ff, -40 C, 1.98 V.
* The other state draws about 7% more in power-down at 85 C.
.ic v(xrx.xbb.xcomp.q)={vdd*(1-on)} v(xrx.xbb.xcomp.qb)={vdd*on}

.control
set num_threads=1
save i(vdd) v(vdd) v(xrx.xbb.xcomp.q) v(xrx.xbb.xcomp.qb)

* RECEIVE
tran 5p 60n 0 10p
let prx = -i(vdd)*v(vdd)
meas tran p_rx avg prx from=40n to=60n
let rx_mw = 1000*p_rx
print rx_mw

* POWER-DOWN
* taken from a transient, since a failed operating point would pass silently
alterparam on=0
* The LO sources stay at zero, and a slow period keeps their edges from cutting the time step.
* The run starts at its operating point with the latch set, so nothing moves and the step is free.
alterparam flo=1e3
reset
tran 1n 2u 0 100n
meas tran idd_pd avg i(vdd) from=1.5u to=2u
let pd_ua = -1e6*idd_pd
print pd_ua

* a balanced latch would add its crowbar current
let n = length(time) - 1
let latch = abs(v(xrx.xbb.xcomp.q) - v(xrx.xbb.xcomp.qb))
let vsup = v(vdd)
if latch[n] < vsup[n]/2
  echo "error: the comparator's output latch is unresolved in power-down"
end
.endc
.end
