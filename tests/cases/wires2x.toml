# a small configuration for the wire-load study's tests
include = "tests/cases/wires2x_limits.toml"

[[bench]]
name = "ring"
command = "true"

[[bench]]
name = "loop"
command = "true"

[[bench]]
name = "comparator"
command = "true"

[[bench]]
name = "model"
command = "true"

[[bench]]
name = "rtl"
command = "true"
no_corners = "digital"

[[spec]]
name = "offset"
figure = "comparator.offset_mv"
min = -1
max = 1
unit = "mV"

[[spec]]
name = "kickback"
figure = "comparator.kickback_mv"
max = 0.2
unit = "mV"
