* Offset and supply of the VCM buffer as a follower

* Feed the buffer and its bias from the supply
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 100n

* Close the loop at the input's common mode
Vin vin 0 0.9
Xbuf vdd vss ibias vin out out vbuf

.control
op

* Take the output against the input, and the whole current from vdd
let offset_mv = (v(out) - v(vin)) * 1000
let supply_ua = -i(vdd) * 1e6
echo offset_mv = $&offset_mv
echo supply_ua = $&supply_ua
.endc
.end
