* A netlist that holds no vbuf
.subckt vbuffer vdd vss ibias vin fb out
Efollow out vss vin vss 1
.ends vbuffer
