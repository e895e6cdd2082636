* Stand-in buffer garbled, written by make_cases.py
.subckt vbuf vdd vss ibias vin fb out
Vbias ibias vss 0.5
Efollow mid vss vin
Vstep out mid pwl(0 0 50u 0 50.001u 0)
Idraw vdd vss 1.2e-06
.ends vbuf
