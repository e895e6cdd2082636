* Stand-in deck with vbuf inside an instance line
Vdd vdd 0 1.8
Xbuf vdd 0 ibias vin out out vbuf params: gain=1
.end
