# ==============================================================================
# limits.toml -- specification rows of the datasheet table cases
# ==============================================================================

[[spec]]
name   = "peak_gain"
figure = "sparam.gain_min_db"
min    = 10
unit   = "dB"
about  = "Gain |S21| at code 17, least value from 1.6 to 2.4 GHz"

[[spec]]
name    = "step_max_mismatch"
figure  = "sparam.step_max_db"
max     = 2.0
samples = 2
unit    = "dB"
about   = "Largest step at 2 GHz in the mismatch run, untrimmed"

[[spec]]
name   = "startup"
figure = "startup.ibias_ratio"
min    = 0.95
max    = 1.05
about  = "Reference current after a supply ramp from zero, over its value when started in the on state"

[[spec]]
name    = "noise_figure"
figure  = "noise.nf_db"
max     = 8
stretch = true
unit    = "dB"
about   = "Noise figure at code 17 and 2 GHz, an estimate from .noise"

[[spec]]
name   = "oip3"
figure = "model.oip3_dbm"
min    = 6
unit   = "dBm"
about  = "Output third-order intercept at code 17, 2 GHz, 1 MHz tone spacing, on the model"

[[spec]]
name    = "acpr"
figure  = "model.acpr_dbc"
stretch = true
unit    = "dBc"
about   = "Adjacent-channel power ratio of a QPSK-like signal, recorded by the model"
