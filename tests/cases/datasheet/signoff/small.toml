include = "signoff/small.limits.toml"

[[spec]]
name = "match"
figure = "sparam.s22_db"
max = -8
unit = "dB"
about = "highest |S22| in band"
stretch = true

[[spec]]
name = "ringing"
figure = "supply_step.ring_ratio"
max = 0.1
about = "ringing after a VCC step"
corners = ["fast_cold"]
