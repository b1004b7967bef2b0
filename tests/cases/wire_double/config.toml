# ---------------------------------------------------------------------------
# config.toml    benches of the wire_double tests
# ---------------------------------------------------------------------------

include = "limits.toml"

[[bench]]
name    = "amp"
command = "true"

[[bench]]
name       = "rtl"
command    = "true"
no_corners = "RTL simulation"
