v {xschem version=3.4.7 file_version=1.2
* D flip-flop with reset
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
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=clk dir=in}
L 4 -80 -40 -60 -40 {}
T {clk} -55 -44 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=d dir=in}
L 4 -80 -20 -60 -20 {}
T {d} -55 -24 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=rst_n dir=in}
L 4 -80 0 -60 0 {}
T {rst_n} -55 -4 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=q dir=out}
L 4 80 0 60 0 {}
T {q} 55 -4 0 1 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vdd dir=inout}
L 4 -80 20 -60 20 {}
T {vdd} -55 16 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vss dir=inout}
L 4 -80 40 -60 40 {}
T {vss} -55 36 0 0 0.2 0.2 {}
T {@symname} -55 -80 0 0 0.3 0.3 {}
T {@name} 55 65 0 1 0.2 0.2 {}
