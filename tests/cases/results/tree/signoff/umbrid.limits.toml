kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 5.0
temp = 25

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 3.6
temp = -40

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 5.5
temp = 125

[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 40
unit = "dB"

[[spec]]
name = "psrr_stretch"
figure = "psrr.psrr_db"
min = 50
unit = "dB"
stretch = true

[[spec]]
name = "detector_assert"
figure = "trim.assert_ma"
min = 3.5
max = 6.5
unit = "mA"
samples = 20

[[spec]]
name = "quiescent"
figure = "quiescent.iq_ua"
max = 100
unit = "uA"
corners = ["tt"]
at = {vdd = 3.6}

[[spec]]
name = "counter_bench"
figure = "counter_tb.failures"
max = 0
unit = "failures"
corners = ["tt"]
