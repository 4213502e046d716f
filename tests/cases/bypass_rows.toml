# ==============================================================================
# bypass_rows.toml    Bypass rows for the bypass table tests
# ==============================================================================

[[spec]]
name   = "byp_gain"
figure = "sp.gain_db"
at     = {bypass = 1}
min    = -6
max    = -2
unit   = "dB"
about  = "Bypass gain, incident wave to buffer output with 200 fF, 2.44 GHz"

[[spec]]
name   = "byp_s11"
figure = "sp.s11_db"
at     = {bypass = 1}
max    = -8
unit   = "dB"
about  = "Highest input reflection in bypass over 2.40 to 2.48 GHz"

[[spec]]
name   = "byp_k"
figure = "sp.k_min"
at     = {bypass = 1}
min    = 1.0
about  = "Least Rollett K in bypass from 0.1 to 10 GHz (above 1)"

[[spec]]
name   = "byp_nf"
figure = "noise.nf_db"
at     = {bypass = 1}
max    = 18
unit   = "dB"
about  = "Noise figure in bypass at 2.44 GHz"

[[spec]]
name   = "byp_comp"
figure = "tone.comp_db"
at     = {bypass = 1, strong_dbm = -5}
min    = -1
max    = 1
unit   = "dB"
about  = "Gain lost in bypass by one tone at -5 dBm against one at -40 dBm (negative for a gain)"

[[spec]]
name    = "byp_iip3"
figure  = "im3.iip3_dbm"
at      = {bypass = 1, pair_dbm = -20}
min     = 5
unit    = "dBm"
corners = ["tt"]
reason  = "IIP3 is held at the typical corner, as the specification names it for the amplifier"
about   = "Input third-order intercept in bypass from two tones of -20 dBm at 2.44 and 2.45 GHz"

[[spec]]
name    = "byp_power"
figure  = "power.power_mw"
at      = {bypass = 1}
max     = 4
unit    = "mW"
corners = ["tt"]
reason  = "active power is held at the typical corner, 1.2 V and 27 C, as the specification sets it"
about   = "Supply power in bypass"

[[spec]]
name    = "pd_byp"
figure  = "pd.idd_pd_ua"
at      = {bypass = 1}
max     = 1
unit    = "uA"
corners = ["ff_hot"]
reason  = "power-down current is held at the fast corner, 1.32 V and 85 C, as the specification sets it"
about   = "Power-down supply current with byp high, reference current off"

[[spec]]
name   = "byp_switch"
figure = "byp_switch.switch_err_db"
max    = 1.0
unit   = "dB"
about  = "Envelope of a -40 dBm tone from 250 ns after byp changes, both ways, against settled"
