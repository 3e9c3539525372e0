[[spec]]
name   = "peak_gain"
figure = "sparam.gain_min_db"
min    = 10
unit   = "dB"

[[spec]]
name   = "step_max"
figure = "sparam.step_max_db"
max    = 2.0
unit   = "dB"

[[spec]]
name    = "step_max_mismatch"
figure  = "sparam.step_max_db"
max     = 2.0
samples = 20
unit    = "dB"

[[spec]]
name   = "input_match"
figure = "sparam.s11_max_db"
max    = -10
unit   = "dB"

[[spec]]
name    = "phase_step"
figure  = "sparam.phase_step_max_deg"
max     = 5
stretch = true

[[spec]]
name    = "supply_current"
figure  = "whole.idd_ma"
max     = 30
corners = ["tt"]
reason  = "typical conditions only"

[[spec]]
name   = "startup"
figure = "startup.ibias_ratio"
min    = 0.95
max    = 1.05
