v {xschem version=3.4.7 file_version=1.2
* Ceral converter core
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
L 4 -60 -150 60 -150 {}
L 4 -60 150 60 150 {}
L 4 -60 -150 -60 150 {}
L 4 60 -150 60 150 {}
B 5 -82.5 -132.5 -77.5 -127.5 {name=vdd dir=inout}
L 4 -80 -130 -60 -130 {}
T {vdd} -55 -134 0 0 0.2 0.2 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=vss dir=inout}
L 4 -80 -110 -60 -110 {}
T {vss} -55 -114 0 0 0.2 0.2 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=vref dir=inout}
L 4 -80 -90 -60 -90 {}
T {vref} -55 -94 0 0 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=vcm dir=in}
L 4 -80 -70 -60 -70 {}
T {vcm} -55 -74 0 0 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=cxp dir=inout}
L 4 -80 -50 -60 -50 {}
T {cxp} -55 -54 0 0 0.2 0.2 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=cxn dir=inout}
L 4 -80 -30 -60 -30 {}
T {cxn} -55 -34 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=s1 dir=in}
L 4 -80 -10 -60 -10 {}
T {s1} -55 -14 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=s2 dir=in}
L 4 -80 10 -60 10 {}
T {s2} -55 6 0 0 0.2 0.2 {}
B 5 77.5 -132.5 82.5 -127.5 {name=b9 dir=in}
L 4 80 -130 60 -130 {}
T {b9} 55 -134 0 1 0.2 0.2 {}
B 5 77.5 -112.5 82.5 -107.5 {name=b8 dir=in}
L 4 80 -110 60 -110 {}
T {b8} 55 -114 0 1 0.2 0.2 {}
B 5 77.5 -92.5 82.5 -87.5 {name=b7 dir=in}
L 4 80 -90 60 -90 {}
T {b7} 55 -94 0 1 0.2 0.2 {}
B 5 77.5 -72.5 82.5 -67.5 {name=b6 dir=in}
L 4 80 -70 60 -70 {}
T {b6} 55 -74 0 1 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=b5 dir=in}
L 4 80 -50 60 -50 {}
T {b5} 55 -54 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=b4 dir=in}
L 4 80 -30 60 -30 {}
T {b4} 55 -34 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=b3 dir=in}
L 4 80 -10 60 -10 {}
T {b3} 55 -14 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=b2 dir=in}
L 4 80 10 60 10 {}
T {b2} 55 6 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=b1 dir=in}
L 4 80 30 60 30 {}
T {b1} 55 26 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=b0 dir=in}
L 4 80 50 60 50 {}
T {b0} 55 46 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=clk}
L 4 80 70 60 70 {}
T {clk} 55 66 0 1 0.2 0.2 {}
B 5 77.5 87.5 82.5 92.5 {name=outp dir=out}
L 4 80 90 60 90 {}
T {outp} 55 86 0 1 0.2 0.2 {}
B 5 77.5 107.5 82.5 112.5 {name=outn dir=out}
L 4 80 110 60 110 {}
T {outn} 55 106 0 1 0.2 0.2 {}
T {@symname} -55 -170 0 0 0.3 0.3 {}
T {@name} 55 155 0 1 0.2 0.2 {}
