* known output for the DFT of sweeps/gain_if.sp
* 7.5 mV at 2 MHz and at 3 MHz, nothing at 1 MHz
vbp bb_p 0 sin(0.25 7.5m 2e6)
vbn bb_n 0 sin(0.25 7.5m 3e6)
