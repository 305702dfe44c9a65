include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "ac"
deck = "tests/cases/datasheet/ac.sp"

[[bench]]
name = "trim"
deck = "tests/cases/datasheet/trim.sp"

[[spec]]
name = "agreement"
figure = "model.gain_error_db"
max = 1
unit = "dB"

[[bench]]
name = "model"
command = "python3 scripts/model_bench.py"
