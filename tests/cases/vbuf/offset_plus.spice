* Stand-in buffer, 5 mV above its input and 1.4 uA from vdd
.subckt vbuf vdd vss ibias vin fb out
Efollow mid vss vin vss 1
Vshift out mid 5m
Idraw vdd vss 1.4u
Vbias ibias vss 0.5
.ends vbuf
