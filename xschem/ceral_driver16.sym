v {xschem version=3.4.7 file_version=1.2
* Driver of a group of 16 units, netlisted by its generator
}
G {}
K {type=primitive
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
F {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=in dir=in}
L 4 -80 -10 -60 -10 {}
T {in} -55 -14 0 0 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=out dir=out}
L 4 80 -10 60 -10 {}
T {out} 55 -14 0 1 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=vdd dir=inout}
L 4 -80 10 -60 10 {}
T {vdd} -55 6 0 0 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=vss dir=inout}
L 4 80 10 60 10 {}
T {vss} 55 6 0 1 0.2 0.2 {}
T {@symname} -55 -50 0 0 0.3 0.3 {}
T {@name} 55 35 0 1 0.2 0.2 {}
