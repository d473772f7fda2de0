# limits of the crossing tests
kind = "models"

[[corner]]
name    = "typical"
process = "tt"
vdd     = 1.20
temp    = 27

[library]
cells = [
    "vco_core",
    "strongarm",
]

[[spec]]
name   = "tuning_low"
figure = "tune.f_low_ghz"
max    = 11.6
unit   = "GHz"
about  = "lowest frequency, ADCW 7 [low end]"

[[spec]]
name   = "tuning_high"
figure = "tune.f_high_ghz"
min    = 12.4
unit   = "GHz"

[[spec]]
name    = "tune_stretch"
figure  = "tune.f_high_ghz"
min     = 13
stretch = true

[[spec]]
name   = "tail_headroom"
figure = "tail.sat_margin_mv"
min    = 0
unit   = "mV"
at     = {vdd = 1.08, temp = -40}

[[spec]]
name    = "mask"
figure  = "selftest.mask_running"
min     = 255
max     = 255

[[spec]]
name    = "current"
figure  = "idd.total_ma"
max     = 14
corners = ["typical"]
reason  = "one corner, with a comma"
