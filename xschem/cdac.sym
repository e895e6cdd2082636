v {xschem version=3.4.7 file_version=1.2
* Split capacitor array of the converter, netlisted by its generator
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
L 4 -60 -110 60 -110 {}
L 4 -60 110 60 110 {}
L 4 -60 -110 -60 110 {}
L 4 60 -110 60 110 {}
B 5 -82.5 -92.5 -77.5 -87.5 {name=top dir=inout}
L 4 -80 -90 -60 -90 {}
T {top} -55 -94 0 0 0.2 0.2 {}
B 5 -82.5 -72.5 -77.5 -67.5 {name=mid dir=inout}
L 4 -80 -70 -60 -70 {}
T {mid} -55 -74 0 0 0.2 0.2 {}
B 5 77.5 -92.5 82.5 -87.5 {name=bot9 dir=in}
L 4 80 -90 60 -90 {}
T {bot9} 55 -94 0 1 0.2 0.2 {}
B 5 77.5 -72.5 82.5 -67.5 {name=bot8 dir=in}
L 4 80 -70 60 -70 {}
T {bot8} 55 -74 0 1 0.2 0.2 {}
B 5 77.5 -52.5 82.5 -47.5 {name=bot7 dir=in}
L 4 80 -50 60 -50 {}
T {bot7} 55 -54 0 1 0.2 0.2 {}
B 5 77.5 -32.5 82.5 -27.5 {name=bot6 dir=in}
L 4 80 -30 60 -30 {}
T {bot6} 55 -34 0 1 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=bot5 dir=in}
L 4 80 -10 60 -10 {}
T {bot5} 55 -14 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=bot4 dir=in}
L 4 80 10 60 10 {}
T {bot4} 55 6 0 1 0.2 0.2 {}
B 5 77.5 27.5 82.5 32.5 {name=bot3 dir=in}
L 4 80 30 60 30 {}
T {bot3} 55 26 0 1 0.2 0.2 {}
B 5 77.5 47.5 82.5 52.5 {name=bot2 dir=in}
L 4 80 50 60 50 {}
T {bot2} 55 46 0 1 0.2 0.2 {}
B 5 77.5 67.5 82.5 72.5 {name=bot1 dir=in}
L 4 80 70 60 70 {}
T {bot1} 55 66 0 1 0.2 0.2 {}
B 5 77.5 87.5 82.5 92.5 {name=bot0 dir=in}
L 4 80 90 60 90 {}
T {bot0} 55 86 0 1 0.2 0.2 {}
B 5 -82.5 -52.5 -77.5 -47.5 {name=vss dir=inout}
L 4 -80 -50 -60 -50 {}
T {vss} -55 -54 0 0 0.2 0.2 {}
T {@symname} -55 -130 0 0 0.3 0.3 {}
T {@name} 55 115 0 1 0.2 0.2 {}
