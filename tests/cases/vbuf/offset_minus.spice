* Stand-in buffer, 5 mV below its input and 0.6 uA from vdd
.subckt vbuf vdd vss ibias vin fb out
Efollow mid vss vin vss 1
Vshift out mid -5m
Idraw vdd vss 0.6u
Vbias ibias vss 0.5
.ends vbuf
