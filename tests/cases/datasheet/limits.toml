kind = "models"
kit = "sky130"

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 25
unit = "dB"

[[spec]]
name = "offset"
figure = "trim.offset_mv"
max = 15
unit = "mV"

[[spec]]
name = "step"
figure = "trim.step_mv"
min = -2.0
max = -1.0
unit = "mV"

[[spec]]
name = "before"
figure = "trim.before_mv"
unit = "mV"
stretch = true
