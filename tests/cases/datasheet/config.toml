include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "ac"
deck = "tests/cases/datasheet/ac.sp"

[[bench]]
name = "trim"
deck = "tests/cases/datasheet/trim.sp"

[[bench]]
name = "port_q"
deck = "tests/cases/datasheet/port_q.sp"

[[spec]]
name = "q"
figure = "port_q.q_primary"
min = 7.9
max = 8.1

[[spec]]
name = "aux"
figure = "ac.aux_db"
min = 2
unit = "dB"
out_of_reach = ["tests/cases/datasheet/ac.sp", "tests/cases/datasheet/trim.sp", "tests/cases/datasheet/port_q.sp"]

[[spec]]
name = "agreement"
figure = "model.gain_error_db"
max = 1
unit = "dB"

[[bench]]
name = "model"
command = "python3 scripts/model_bench.py"
