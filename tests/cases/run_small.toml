# ============================================================================
# run_small.toml    Configuration of the small run case
# ============================================================================

include = "tests/cases/run_small.limits.toml"

[library]
cells     = ["hokdec_core"]
extracted = "build/extracted/{cell}.merged.spice"

[[spec]]
name      = "yield_high"
figure    = "mismatch.passed"
min       = 0.95
samples   = 40
statistic = "mean"
corners   = ["ss_cold"]
at        = {vdd = 1.32}
about     = "share of samples that pass at 2 GHz, at 1.32 V"
