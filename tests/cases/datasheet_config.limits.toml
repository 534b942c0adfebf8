# Test input of tests/test_datasheet.py: a small configuration in the form of signoff/doubler.toml.
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[spec]]
name = "h2_output"
figure = "harmonics.h2_mv"
min = 50
unit = "mV"

[[spec]]
name = "fundamental_rejection"
figure = "harmonics.h1_rejection_db"
min = 22
unit = "dB"
samples = 2
corners = ["tt", "ss_hot"]

[[spec]]
name = "supply_current"
figure = "harmonics.idd_ma"
max = 6
unit = "mA"
corners = ["tt"]

[[spec]]
name = "model_agreement"
figure = "model.h2_error_db"
max = 1.5
unit = "dB"

[[spec]]
name = "phase_noise_floor"
figure = "noise.pn_floor_dbc"
max = -135
unit = "dBc/Hz"
stretch = true
