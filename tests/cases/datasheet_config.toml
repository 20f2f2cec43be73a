# ----------------------------------------------------------------------------
# datasheet_config.toml    small configuration for the datasheet tests
# ----------------------------------------------------------------------------

include = "datasheet_limits.toml"

[[bench]]
name = "ring"
deck = "benches/ring.sp"
post = "python3 tools/tuning.py"

[[bench]]
name    = "cycles"
command = "python3 benches/cycles.py"

[[bench]]
name    = "model"
command = "python3 benches/model.py"

[[spec]]
name   = "ring_start"
figure = "ring.started"
min    = 1
about  = "Ring oscillates within 0.5 ns of its enable edge"

[[fault]]
name  = "bank_msb"
patch = "../faults/bank_msb.patch"
fails = "spec:ring_high"
