# Small limits file for the wire-table tests
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.7
temp = 25

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 0.665
temp = 125

[[spec]]
name = "range_high"
figure = "line.fmax_ghz"
min = 4.0
unit = "GHz"

[[spec]]
name = "static_phase_error"
figure = "loop.spe_ps"
max = 6
unit = "ps"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 13
unit = "mW"
corners = ["tt"]

[[spec]]
name = "spur"
figure = "spur.mean_dbc"
max = -32
unit = "dBc"
corners = ["ss_hot"]

[[spec]]
name = "spur_stretch"
figure = "spur.mean_dbc"
max = -38
unit = "dBc"
stretch = true
corners = ["ss_hot"]
