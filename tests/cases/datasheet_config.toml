# Datasheet test configuration
kind = "models"
kit = "sky130"

[[corner]]
name = "tt_27C_1v80"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_m40C_1v45"
process = "ss"
vdd = 1.45
temp = -40

[[corner]]
name = "ff_125C_1v98"
process = "ff"
vdd = 1.98
temp = 125

[[bench]]
name = "step"
deck = "benches/step.sp"

[[bench]]
name = "trip"
deck = "benches/trip.sp"

[[bench]]
name = "model"
command = "python3 -m model.bench"

[[spec]]
name = "response"
figure = "step.assert_ns"
max = 1000
unit = "ns"
about = "flag asserted after a rail step"
at = {code = [0, 8, 15]}

[[spec]]
name = "trip_error_mismatch"
figure = "trip.error_mv"
min = -25
max = 25
unit = "mV"
about = "falling trip error, mean +/- 3 sigma"
samples = 20
statistic = "3sigma"
at = {code = [0, 8]}

[[spec]]
name = "model_agreement"
figure = "model.error_mv"
min = -5
max = 5
unit = "mV"
about = "model trip point minus transistor trip point"
