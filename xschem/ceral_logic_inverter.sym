v {xschem version=3.4.7 file_version=1.2
* Logic inverter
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
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=a dir=in}
L 4 -80 -20 -60 -20 {}
T {a} -55 -24 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=y dir=out}
L 4 80 0 60 0 {}
T {y} 55 -4 0 1 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vdd dir=inout}
L 4 -80 0 -60 0 {}
T {vdd} -55 -4 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vss dir=inout}
L 4 -80 20 -60 20 {}
T {vss} -55 16 0 0 0.2 0.2 {}
T {@symname} -55 -60 0 0 0.3 0.3 {}
T {@name} 55 45 0 1 0.2 0.2 {}
