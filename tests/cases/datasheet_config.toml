# Test input of tests/test_datasheet.py.
include = "tests/cases/datasheet_config.limits.toml"

[library]
cells = ["control", "bias", "core", "gain", "buffer"]
schematic = "blocks/{cell}.spice"

[[cell]]
name = "core"
layout = "build/layout/core.gds"

[[cell]]
name = "gain"
layout = "build/layout/gain.gds"

[[bench]]
name = "harmonics"
deck = "benches/harmonics.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[spec]]
name = "pair_overdrive"
figure = "pair_dc.vov0_v"
min = 0.165
max = 0.21
unit = "V"
