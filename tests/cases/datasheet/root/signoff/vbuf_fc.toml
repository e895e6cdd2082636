# Case vbuf_fc
include = "signoff/vbuf_fc.limits.toml"

[[spec]]
name = "offset"
figure = "dc.offset_mv"
min = -10
max = 10
samples = 40
unit = "mV"
about = "case offset"

[[spec]]
name = "supply"
figure = "dc.supply_ua"
stretch = true
unit = "uA"
about = "case supply"

[[spec]]
name = "front_supply"
figure = "kick.supply_ua"
max = 3
unit = "uA"
about = "case front_supply"

[[spec]]
name = "phase_margin_high"
figure = "loop.phase_margin_high_deg"
stretch = true
unit = "deg"
about = "case phase_margin_high"

[[spec]]
name = "phase_margin_low"
figure = "loop.phase_margin_low_deg"
stretch = true
unit = "deg"
about = "case phase_margin_low"

[[spec]]
name = "unity"
figure = "loop.unity_khz"
stretch = true
unit = "kHz"
about = "case unity"

[[spec]]
name = "area"
figure = "vbuf_fc.area_um2"
stretch = true
unit = "um2"
about = "case area"
