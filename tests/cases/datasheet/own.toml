# ==============================================================================
# own.toml -- own rows of the datasheet table cases
# ==============================================================================

[[spec]]
name   = "disabled_leak"
figure = "gm_cell.leak_ratio"
max    = 0.005
about  = "Transconductance of a disabled cell over an enabled one at 2 GHz"
