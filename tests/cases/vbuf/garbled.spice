* Stand-in buffer with a garbled line
.subckt vbuf vdd vss ibias vin fb out
Efollow mid vss vin
Vshift out mid 5m
.ends vbuf
