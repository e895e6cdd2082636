* Stand-in buffer no_crossing, a two-pole loop, written by make_cases.py
.subckt vbuf vdd vss ibias vin fb out
Vbias ibias vss 0.5
G1 vss a vin fb 5e-07
R1 a vss 100000
C1 a vss 1.59155e-07
G2 vss out a vss 0.001
R2 out vss 10000
C2 out vss 2.09414e-09
.ends vbuf
