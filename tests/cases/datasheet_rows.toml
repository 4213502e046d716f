[[spec]]
name   = "gain"
figure = "sp.gain_db"
min    = 12
unit   = "dB"
about  = "Voltage gain"

[[spec]]
name    = "gain_mismatch"
figure  = "sp.gain_db"
min     = 12
unit    = "dB"
samples = 2
about   = "Gain under mismatch"

[[spec]]
name    = "iip3"
figure  = "model.iip3_dbm"
min     = -10
unit    = "dBm"
stretch = true
corners = ["tt"]
about   = "IIP3"
