* known output for the DFT of sweeps/gain_if.sp
* 7.5 mV at 1 MHz, phase 40 deg, 50 mV of DC, and an LO-rate ripple on bb_n
vbp bb_p 0 sin(0.3 7.5m 1e6 0 0 40)
vbn bb_n 0 sin(0.25 1m 2.44e9)
