# ----------------------------------------------------------------------------
# datasheet_limits.toml    small limits for the datasheet tests
# ----------------------------------------------------------------------------

kind = "models"
kit  = "asap7"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 0.70
temp    = 25

[[corner]]
name    = "ss"
process = "ss"
vdd     = 0.665
temp    = 125

[[corner]]
name    = "ff"
process = "ff"
vdd     = 0.735
temp    = -40

[[spec]]
name   = "ring_high"
figure = "ring.f_high_ghz"
min    = 4.0
unit   = "GHz"
about  = "Highest frequency reached over all bands"

[[spec]]
name   = "ref_spur"
figure = "cycles.ref_spur_dbc"
max    = -33
unit   = "dBc"
about  = "Reference spur"

[[spec]]
name    = "bandwidth"
figure  = "model.bw_mhz"
min     = 2.25
max     = 2.75
unit    = "MHz"
about   = "Open-loop unity-gain frequency at 3.625 GHz"

[[spec]]
name    = "setup_slow"
figure  = "flow.setup_slack_slow_ps"
min     = 0
unit    = "ps"
corners = ["tt"]
about   = "Setup slack, slow corner, 5% derate"

[[spec]]
name    = "ring_gain"
figure  = "ring.kvco_mhz_per_v"
unit    = "MHz/V"
stretch = true
about   = "Oscillator gain at 3.625 GHz"
