# rows for the wire-load study's tests: the locked part of a small configuration
kind = "models"
kit = "asap7"

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25
params = {rscale = 1.0, cscale = 1.0, cwire = 0.15e-15}

[[spec]]
name = "kvco"
figure = "ring.kvco_ghz_per_v"
min = 0.8
max = 1.25
at = {temp = [0, 100]}
unit = "GHz/V"

[[spec]]
name = "locked"
figure = "loop.locked"
min = 1
at = {ndiv = [28, 32]}
unit = "flag"

[[spec]]
name = "spur"
figure = "loop.spur_dbc"
max = -45
at = {ndiv = 32}
stretch = true
unit = "dBc"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 4
unit = "ps"
