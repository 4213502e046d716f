# ==============================================================================
# crossings_limits.toml    Test limits with corners and rows
# ==============================================================================

[[corner]]
name    = "ss_cold"
process = "ss"
vdd     = 1.08
temp    = -40
res     = "wcs"
cap     = "wcs"

[[corner]]
name    = "ff_hot"
process = "ff"
vdd     = 1.32
temp    = 85
res     = "bcs"
cap     = "bcs"

[[spec]]
name   = "wake"
figure = "wake.wake_err_db"
max    = 1.0
unit   = "dB"

[[spec]]
name    = "function_tt"
figure  = "wake.tran_gain_db"
min     = 12
unit    = "dB"
corners = ["tt"]

[[spec]]
name    = "gain_mismatch"
figure  = "sp.gain_db"
min     = 12
unit    = "dB"
samples = 20
