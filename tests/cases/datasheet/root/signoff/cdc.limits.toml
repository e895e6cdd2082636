# Case converter
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "enob"
figure = "sar.enob"
min = 8.8
unit = "bit"
about = "effective number of bits"

[[spec]]
name = "supply_current"
figure = "power.supply_ua"
max = 3
unit = "uA"
about = "mean current"

[[spec]]
name = "area"
figure = "cdc_core.area_um2"
max = 80000
unit = "um2"
about = "area of the core"

[[spec]]
name = "offset"
figure = "comparator.offset_mv"
min = -25
max = 25
samples = 40
unit = "mV"
about = "offset over samples"

[[spec]]
name = "enob_stretch"
figure = "sar.enob"
min = 9.3
stretch = true
unit = "bit"
about = "the paper's ENOB"
