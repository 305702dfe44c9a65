* REFERENCE
* 10 uA as 1.2 V across a poly resistor, as a bandgap-over-poly generator makes it.
* Its supply is its own, so the bench's vdd carries the channel alone.
.subckt ref_source iref vref=1.2
vrefsup refsup 0 {vdd}
vref rtop 0 {vref}
xrref rtop rbot 0 sky130_fd_pr__res_high_po w=0.35 l=119.6
vrsense rbot 0 0
fref refsup iref vrsense 1
.ends ref_source

* BIAS CURRENT LOADS
* diode PMOS, as the receiving blocks present them
.subckt bias_loads ib_ota ib_dac ib_comp vdd
xload_ota ib_ota ib_ota vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_dac ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_comp ib_comp ib_comp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias_loads

* LO STATIC
* lo_ip held high, the other phases low, each through 50 ohm
.subckt lo_static lo_ip lo_in lo_qp lo_qn
vlo_ip loipsrc 0 {vdd}
rlo_ip loipsrc lo_ip 50
rlo_in lo_in 0 50
rlo_qp lo_qp 0 50
rlo_qn lo_qn 0 50
.ends lo_static

* LO RUNNING
* Four 25% phases from 50 ohm with real edges, all low when on=0. lo_ip is centred
* on t = 0 mod 1/flo, and its DC value is high so that .op and .ac see one quad on.
.subckt lo_running lo_ip lo_in lo_qp lo_qn flo=2.44e9 tedge=30p on=1
vlo_ip loipsrc 0 dc {vdd*on} pulse(0 {vdd*on} {7/(8*flo)-tedge/2} {tedge} {tedge} {1/(4*flo)-tedge} {1/flo})
vlo_qp loqpsrc 0 pulse(0 {vdd*on} {1/(8*flo)-tedge/2} {tedge} {tedge} {1/(4*flo)-tedge} {1/flo})
vlo_in loinsrc 0 pulse(0 {vdd*on} {3/(8*flo)-tedge/2} {tedge} {tedge} {1/(4*flo)-tedge} {1/flo})
vlo_qn loqnsrc 0 pulse(0 {vdd*on} {5/(8*flo)-tedge/2} {tedge} {tedge} {1/(4*flo)-tedge} {1/flo})
rlo_ip loipsrc lo_ip 50
rlo_qp loqpsrc lo_qp 50
rlo_in loinsrc lo_in 50
rlo_qn loqnsrc lo_qn 50
.ends lo_running
