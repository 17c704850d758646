[[spec]]
name = "psrr"
figure = "psrr.psrr_db"
min = 40
unit = "dB"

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

[[spec]]
name = "counter_bench"
figure = "counter_tb.failures"
max = 0
unit = "failures"
corners = ["tt"]

[[spec]]
name = "model_threshold"
figure = "model.threshold_error_ma"
max = 0.3
unit = "mA"
