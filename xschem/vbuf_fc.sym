v {xschem version=3.4.7 file_version=1.2
* Folded-cascode VCM buffer, two-stage op-amp
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
F {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vdd dir=inout}
L 4 -80 -50 -60 -50 {}
T {vdd} -55 -54 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=vss dir=inout}
L 4 -80 -30 -60 -30 {}
T {vss} -55 -34 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=ibias dir=in}
L 4 -80 -10 -60 -10 {}
T {ibias} -55 -14 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vin dir=in}
L 4 -80 10 -60 10 {}
T {vin} -55 6 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=fb dir=in}
L 4 -80 30 -60 30 {}
T {fb} -55 26 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
L 4 80 0 60 0 {}
T {out} 55 -4 0 1 0.2 0.2 {}
T {@symname} -55 -90 0 0 0.3 0.3 {}
T {@name} 55 75 0 1 0.2 0.2 {}
