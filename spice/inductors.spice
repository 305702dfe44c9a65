* LNA LOAD
* centre-tapped to vdd at ct, each half Q = 8 at 2.44 GHz, tuned by the MIM caps in lna
.subckt lna_load ct a b
lhalf_a a na 2n
rhalf_a na ct 3.83
lhalf_b ct nb 2n
rhalf_b nb b 3.83
* halves wound in series aiding, as one symmetric spiral
khalf lhalf_a lhalf_b 0.4
.ends lna_load

* DEGENERATION
* centre tap to vss, each half Q = 8 at 2.44 GHz
* 0.9 nH sets the real part of the input with the aux stages' feedback through the transformer
.subckt lna_deg ct a b
lhalf_a a na 0.9n
rhalf_a na ct 1.725
lhalf_b ct nb 0.9n
rhalf_b nb b 1.725
khalf lhalf_a lhalf_b 0.4
.ends lna_deg
