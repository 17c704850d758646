include = "signoff/umbrid.limits.toml"

[[spec]]
name = "psrr_band"
figure = "psrr.psrr_band_db"
min = 45
unit = "dB"
about = "worst rejection from 10 kHz to 2 MHz at 10 mA"

[[spec]]
name = "line_immunity"
figure = "line.false_trips"
max = 0
unit = "rises"
about = "PWM_EN rises through VIN steps of 0.5 V in 1 us at 3 mA"
