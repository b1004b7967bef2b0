# ---------------------------------------------------------------------------
# limits.toml    limits of the wire_double tests
# ---------------------------------------------------------------------------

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

[[spec]]
name   = "gain"
figure = "amp.gain_db"
min    = 40
unit   = "dB"

[[spec]]
name   = "delay"
figure = "amp.delay_ps"
max    = 100
unit   = "ps"

[[spec]]
name    = "swing"
figure  = "amp.swing_v"
min     = 0.1
unit    = "V"
at      = { temp = [-40, 125] }
corners = ["tt", "fs"]
reason  = "the swing is held at the typical corner"

[[spec]]
name    = "noise"
figure  = "amp.noise_uv"
max     = 50
unit    = "uV"
stretch = true

[[spec]]
name    = "flags"
figure  = "rtl.failures"
max     = 0
corners = ["tt", "fs"]
reason  = "RTL simulation, which no corner changes"

[[spec]]
name    = "area"
figure  = "layout.area_um2"
max     = 100
unit    = "um2"
corners = ["tt", "fs"]
reason  = "one drawn layout"
