# Case converter
include = "signoff/cdc.limits.toml"

[library]
cells = ["cdc_core"]

[[spec]]
name = "systematic_offset"
figure = "comparator.offset_mv"
min = -1.25
max = 1.25
unit = "mV"
about = "offset without mismatch"

[[spec]]
name = "decision_time"
figure = "comparator.decision_ns"
max = 100
unit = "ns"
about = "decision time"

[[spec]]
name = "comparator_noise"
figure = "comparator.noise_uv"
max = 310
unit = "uV"
about = "input-referred noise"

[[spec]]
name = "small_sensor_inl"
figure = "small_sensor.inl_lsb"
max = 1.0
at = {vdd = 1.62}
unit = "LSB"
about = "INL of a small sensor"

[[fault]]
name = "case"
patch = "none.patch"
needs = [
    "build/a",
]
