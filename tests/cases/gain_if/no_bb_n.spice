* garbled output for the DFT of sweeps/gain_if.sp
* bb_n is missing
vbp bb_p 0 sin(0.3 7.5m 1e6)
rbp bb_p 0 1k
