# Locked part of the results generator's test configuration

[[spec]]
name = "step_undershoot"
figure = "loadstep.undershoot_mv"
max = 200
unit = "mV"
about = "fast mode, 1 to 9 mA with 100 ns edges"

[[spec]]
name = "psrr_1m_stretch"
figure = "psrr.psrr_1m_db"
min = 15
unit = "dB"
stretch = true

[[spec]]
name = "model_undershoot"
figure = "model.undershoot_error_pct"
max = 20
unit = "%"
about = "real-number model against the transistors, 1 to 9 mA step"
