# ============================================================================
# run_small.limits.toml    Three corners and four rows for the datasheet tables
# ============================================================================

kind = "models"
kit  = "ihp-sg13g2"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.08
temp    = -40

[[corner]]
name    = "ff_cold"
process = "ff"
vdd     = 1.32
temp    = -40

[[spec]]
name   = "gain"
figure = "ac.gain_min_db"
min    = 12
unit   = "dB"
about  = "lowest gain over 0.1 to 2.5 GHz, with the package"

[[spec]]
name   = "nf"
figure = "noise.nf_max_db"
max    = 5.5
unit   = "dB"
about  = "highest noise figure over 0.2 to 2.5 GHz, from .noise"

[[spec]]
name    = "power"
figure  = "power.total_mw"
max     = 25
unit    = "mW"
about   = "total power from both supplies, taken from a transient"
corners = ["tt"]
reason  = "power is stated at typical only"

[[spec]]
name   = "model_gain"
figure = "model.gain_error_db"
max    = 1.0
unit   = "dB"
about  = "model gain at 1 GHz against the transistors"
