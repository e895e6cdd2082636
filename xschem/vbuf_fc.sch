v {xschem version=3.4.7 file_version=1.2
* Folded-cascode VCM buffer, two-stage op-amp
}
G {}
K {}
V {}
S {}
F {}
E {}
T {Folded-cascode VCM buffer: NMOS pair folded into PMOS cascodes, NMOS low-voltage cascode mirror, PMOS second stage, Miller capacitor with its nulling resistor, bias from ibias; dummies are in the layout only} -40 -1360 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -1300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -1270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -1240 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -200 -1210 0 0 {name=p4 lab=vin}
C {devices/ipin.sym} -200 -1180 0 0 {name=p5 lab=fb}
C {devices/opin.sym} -200 -1150 0 0 {name=p6 lab=out}
T {PMOS reference diode, 4 fingers, W = 2.2 um, L = 4 um} 60 -1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -1100 0 0 {name=MP[3:0]
W=2.2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 120 -1130 160 -1130 {lab=vdd}
C {devices/lab_pin.sym} 160 -1130 0 1 {name=l1 lab=vdd}
N 120 -1100 160 -1100 {lab=vdd}
C {devices/lab_pin.sym} 160 -1100 0 1 {name=l2 lab=vdd}
N 120 -1070 160 -1070 {lab=vp}
C {devices/lab_pin.sym} 160 -1070 0 1 {name=l3 lab=vp}
N 80 -1100 40 -1100 {lab=vp}
C {devices/lab_pin.sym} 40 -1100 0 0 {name=l4 lab=vp}
T {folding source, fb side, 6 fingers, W = 2.2 um, L = 4 um} 560 -1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -1100 0 0 {name=MFX[5:0]
W=2.2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 620 -1130 660 -1130 {lab=vdd}
C {devices/lab_pin.sym} 660 -1130 0 1 {name=l5 lab=vdd}
N 620 -1100 660 -1100 {lab=vdd}
C {devices/lab_pin.sym} 660 -1100 0 1 {name=l6 lab=vdd}
N 620 -1070 660 -1070 {lab=fx}
C {devices/lab_pin.sym} 660 -1070 0 1 {name=l7 lab=fx}
N 580 -1100 540 -1100 {lab=vp}
C {devices/lab_pin.sym} 540 -1100 0 0 {name=l8 lab=vp}
T {folding source, vin side, 6 fingers, W = 2.2 um, L = 4 um} 1060 -1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -1100 0 0 {name=MFY[5:0]
W=2.2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1120 -1130 1160 -1130 {lab=vdd}
C {devices/lab_pin.sym} 1160 -1130 0 1 {name=l9 lab=vdd}
N 1120 -1100 1160 -1100 {lab=vdd}
C {devices/lab_pin.sym} 1160 -1100 0 1 {name=l10 lab=vdd}
N 1120 -1070 1160 -1070 {lab=fy}
C {devices/lab_pin.sym} 1160 -1070 0 1 {name=l11 lab=fy}
N 1080 -1100 1040 -1100 {lab=vp}
C {devices/lab_pin.sym} 1040 -1100 0 0 {name=l12 lab=vp}
T {NMOS cascode bias feed, 2 fingers, W = 2.2 um, L = 4 um} 1560 -1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -1100 0 0 {name=MPN[1:0]
W=2.2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1620 -1130 1660 -1130 {lab=vdd}
C {devices/lab_pin.sym} 1660 -1130 0 1 {name=l13 lab=vdd}
N 1620 -1100 1660 -1100 {lab=vdd}
C {devices/lab_pin.sym} 1660 -1100 0 1 {name=l14 lab=vdd}
N 1620 -1070 1660 -1070 {lab=vnc}
C {devices/lab_pin.sym} 1660 -1070 0 1 {name=l15 lab=vnc}
N 1580 -1100 1540 -1100 {lab=vp}
C {devices/lab_pin.sym} 1540 -1100 0 0 {name=l16 lab=vp}
T {PMOS cascode bias diode, 2 fingers, W = 1 um, L = 20 um} 2060 -1180 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -1100 0 0 {name=MVP[1:0]
W=1
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 2120 -1130 2160 -1130 {lab=vdd}
C {devices/lab_pin.sym} 2160 -1130 0 1 {name=l17 lab=vdd}
N 2120 -1100 2160 -1100 {lab=vdd}
C {devices/lab_pin.sym} 2160 -1100 0 1 {name=l18 lab=vdd}
N 2120 -1070 2160 -1070 {lab=vpc}
C {devices/lab_pin.sym} 2160 -1070 0 1 {name=l19 lab=vpc}
N 2080 -1100 2040 -1100 {lab=vpc}
C {devices/lab_pin.sym} 2040 -1100 0 0 {name=l20 lab=vpc}
T {PMOS cascode, fb side, 4 fingers, W = 2 um, L = 0.5 um} 60 -980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -900 0 0 {name=MKX[3:0]
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 120 -930 160 -930 {lab=fx}
C {devices/lab_pin.sym} 160 -930 0 1 {name=l21 lab=fx}
N 120 -900 160 -900 {lab=vdd}
C {devices/lab_pin.sym} 160 -900 0 1 {name=l22 lab=vdd}
N 120 -870 160 -870 {lab=x}
C {devices/lab_pin.sym} 160 -870 0 1 {name=l23 lab=x}
N 80 -900 40 -900 {lab=vpc}
C {devices/lab_pin.sym} 40 -900 0 0 {name=l24 lab=vpc}
T {PMOS cascode, vin side, 4 fingers, W = 2 um, L = 0.5 um} 560 -980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -900 0 0 {name=MKY[3:0]
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 620 -930 660 -930 {lab=fy}
C {devices/lab_pin.sym} 660 -930 0 1 {name=l25 lab=fy}
N 620 -900 660 -900 {lab=vdd}
C {devices/lab_pin.sym} 660 -900 0 1 {name=l26 lab=vdd}
N 620 -870 660 -870 {lab=y}
C {devices/lab_pin.sym} 660 -870 0 1 {name=l27 lab=y}
N 580 -900 540 -900 {lab=vpc}
C {devices/lab_pin.sym} 540 -900 0 0 {name=l28 lab=vpc}
T {second stage, 40 fingers, W = 2 um, L = 0.5 um} 1060 -980 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -900 0 0 {name=MOUT[39:0]
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
N 1120 -930 1160 -930 {lab=vdd}
C {devices/lab_pin.sym} 1160 -930 0 1 {name=l29 lab=vdd}
N 1120 -900 1160 -900 {lab=vdd}
C {devices/lab_pin.sym} 1160 -900 0 1 {name=l30 lab=vdd}
N 1120 -870 1160 -870 {lab=out}
C {devices/lab_pin.sym} 1160 -870 0 1 {name=l31 lab=out}
N 1080 -900 1040 -900 {lab=y}
C {devices/lab_pin.sym} 1040 -900 0 0 {name=l32 lab=y}
T {NMOS cascode, diode side, 4 fingers, W = 2 um, L = 0.5 um} 60 -780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -700 0 0 {name=MCX[3:0]
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 120 -730 160 -730 {lab=x}
C {devices/lab_pin.sym} 160 -730 0 1 {name=l33 lab=x}
N 120 -700 160 -700 {lab=vss}
C {devices/lab_pin.sym} 160 -700 0 1 {name=l34 lab=vss}
N 120 -670 160 -670 {lab=cx}
C {devices/lab_pin.sym} 160 -670 0 1 {name=l35 lab=cx}
N 80 -700 40 -700 {lab=vnc}
C {devices/lab_pin.sym} 40 -700 0 0 {name=l36 lab=vnc}
T {NMOS cascode, output side, 4 fingers, W = 2 um, L = 0.5 um} 560 -780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -700 0 0 {name=MCY[3:0]
W=2
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 620 -730 660 -730 {lab=y}
C {devices/lab_pin.sym} 660 -730 0 1 {name=l37 lab=y}
N 620 -700 660 -700 {lab=vss}
C {devices/lab_pin.sym} 660 -700 0 1 {name=l38 lab=vss}
N 620 -670 660 -670 {lab=cy}
C {devices/lab_pin.sym} 660 -670 0 1 {name=l39 lab=cy}
N 580 -700 540 -700 {lab=vnc}
C {devices/lab_pin.sym} 540 -700 0 0 {name=l40 lab=vnc}
T {NMOS cascode bias, upper, W = 1 um, L = 20 um} 1060 -780 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -700 0 0 {name=MVN2
W=1
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1120 -730 1160 -730 {lab=vnc}
C {devices/lab_pin.sym} 1160 -730 0 1 {name=l41 lab=vnc}
N 1120 -700 1160 -700 {lab=vss}
C {devices/lab_pin.sym} 1160 -700 0 1 {name=l42 lab=vss}
N 1120 -670 1160 -670 {lab=ncm}
C {devices/lab_pin.sym} 1160 -670 0 1 {name=l43 lab=ncm}
N 1080 -700 1040 -700 {lab=vnc}
C {devices/lab_pin.sym} 1040 -700 0 0 {name=l44 lab=vnc}
T {cascode mirror, diode side, 4 fingers, W = 1.5 um, L = 2 um} 60 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -500 0 0 {name=MMX[3:0]
W=1.5
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 120 -530 160 -530 {lab=cx}
C {devices/lab_pin.sym} 160 -530 0 1 {name=l45 lab=cx}
N 120 -500 160 -500 {lab=vss}
C {devices/lab_pin.sym} 160 -500 0 1 {name=l46 lab=vss}
N 120 -470 160 -470 {lab=vss}
C {devices/lab_pin.sym} 160 -470 0 1 {name=l47 lab=vss}
N 80 -500 40 -500 {lab=x}
C {devices/lab_pin.sym} 40 -500 0 0 {name=l48 lab=x}
T {cascode mirror, output side, 4 fingers, W = 1.5 um, L = 2 um} 560 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -500 0 0 {name=MMY[3:0]
W=1.5
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 620 -530 660 -530 {lab=cy}
C {devices/lab_pin.sym} 660 -530 0 1 {name=l49 lab=cy}
N 620 -500 660 -500 {lab=vss}
C {devices/lab_pin.sym} 660 -500 0 1 {name=l50 lab=vss}
N 620 -470 660 -470 {lab=vss}
C {devices/lab_pin.sym} 660 -470 0 1 {name=l51 lab=vss}
N 580 -500 540 -500 {lab=x}
C {devices/lab_pin.sym} 540 -500 0 0 {name=l52 lab=x}
T {NMOS cascode bias, lower, W = 1 um, L = 20 um} 1060 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -500 0 0 {name=MVN1
W=1
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1120 -530 1160 -530 {lab=ncm}
C {devices/lab_pin.sym} 1160 -530 0 1 {name=l53 lab=ncm}
N 1120 -500 1160 -500 {lab=vss}
C {devices/lab_pin.sym} 1160 -500 0 1 {name=l54 lab=vss}
N 1120 -470 1160 -470 {lab=vss}
C {devices/lab_pin.sym} 1160 -470 0 1 {name=l55 lab=vss}
N 1080 -500 1040 -500 {lab=vnc}
C {devices/lab_pin.sym} 1040 -500 0 0 {name=l56 lab=vnc}
T {input pair, vin side, 8 fingers, W = 4 um, L = 2 um} 60 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -300 0 0 {name=MA[7:0]
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 120 -330 160 -330 {lab=fy}
C {devices/lab_pin.sym} 160 -330 0 1 {name=l57 lab=fy}
N 120 -300 160 -300 {lab=vss}
C {devices/lab_pin.sym} 160 -300 0 1 {name=l58 lab=vss}
N 120 -270 160 -270 {lab=tail}
C {devices/lab_pin.sym} 160 -270 0 1 {name=l59 lab=tail}
N 80 -300 40 -300 {lab=vin}
C {devices/lab_pin.sym} 40 -300 0 0 {name=l60 lab=vin}
T {input pair, fb side, 8 fingers, W = 4 um, L = 2 um} 560 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -300 0 0 {name=MB[7:0]
W=4
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 620 -330 660 -330 {lab=fx}
C {devices/lab_pin.sym} 660 -330 0 1 {name=l61 lab=fx}
N 620 -300 660 -300 {lab=vss}
C {devices/lab_pin.sym} 660 -300 0 1 {name=l62 lab=vss}
N 620 -270 660 -270 {lab=tail}
C {devices/lab_pin.sym} 660 -270 0 1 {name=l63 lab=tail}
N 580 -300 540 -300 {lab=fb}
C {devices/lab_pin.sym} 540 -300 0 0 {name=l64 lab=fb}
T {bias reference, 4 fingers, W = 1.5 um, L = 1 um} 60 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MREF[3:0]
W=1.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 120 -130 160 -130 {lab=ibias}
C {devices/lab_pin.sym} 160 -130 0 1 {name=l65 lab=ibias}
N 120 -100 160 -100 {lab=vss}
C {devices/lab_pin.sym} 160 -100 0 1 {name=l66 lab=vss}
N 120 -70 160 -70 {lab=vss}
C {devices/lab_pin.sym} 160 -70 0 1 {name=l67 lab=vss}
N 80 -100 40 -100 {lab=ibias}
C {devices/lab_pin.sym} 40 -100 0 0 {name=l68 lab=ibias}
T {tail, 4 fingers, W = 1.5 um, L = 1 um} 560 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MTAIL[3:0]
W=1.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 620 -130 660 -130 {lab=tail}
C {devices/lab_pin.sym} 660 -130 0 1 {name=l69 lab=tail}
N 620 -100 660 -100 {lab=vss}
C {devices/lab_pin.sym} 660 -100 0 1 {name=l70 lab=vss}
N 620 -70 660 -70 {lab=vss}
C {devices/lab_pin.sym} 660 -70 0 1 {name=l71 lab=vss}
N 580 -100 540 -100 {lab=ibias}
C {devices/lab_pin.sym} 540 -100 0 0 {name=l72 lab=ibias}
T {second-stage sink, 48 fingers, W = 1.5 um, L = 1 um} 1060 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -100 0 0 {name=MSINK[47:0]
W=1.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1120 -130 1160 -130 {lab=out}
C {devices/lab_pin.sym} 1160 -130 0 1 {name=l73 lab=out}
N 1120 -100 1160 -100 {lab=vss}
C {devices/lab_pin.sym} 1160 -100 0 1 {name=l74 lab=vss}
N 1120 -70 1160 -70 {lab=vss}
C {devices/lab_pin.sym} 1160 -70 0 1 {name=l75 lab=vss}
N 1080 -100 1040 -100 {lab=ibias}
C {devices/lab_pin.sym} 1040 -100 0 0 {name=l76 lab=ibias}
T {PMOS reference feed, 2 fingers, W = 1.5 um, L = 1 um} 1560 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MBP[1:0]
W=1.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 1620 -130 1660 -130 {lab=vp}
C {devices/lab_pin.sym} 1660 -130 0 1 {name=l77 lab=vp}
N 1620 -100 1660 -100 {lab=vss}
C {devices/lab_pin.sym} 1660 -100 0 1 {name=l78 lab=vss}
N 1620 -70 1660 -70 {lab=vss}
C {devices/lab_pin.sym} 1660 -70 0 1 {name=l79 lab=vss}
N 1580 -100 1540 -100 {lab=ibias}
C {devices/lab_pin.sym} 1540 -100 0 0 {name=l80 lab=ibias}
T {PMOS cascode bias feed, 2 fingers, W = 1.5 um, L = 1 um} 2060 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -100 0 0 {name=MBQ[1:0]
W=1.5
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 2120 -130 2160 -130 {lab=vpc}
C {devices/lab_pin.sym} 2160 -130 0 1 {name=l81 lab=vpc}
N 2120 -100 2160 -100 {lab=vss}
C {devices/lab_pin.sym} 2160 -100 0 1 {name=l82 lab=vss}
N 2120 -70 2160 -70 {lab=vss}
C {devices/lab_pin.sym} 2160 -70 0 1 {name=l83 lab=vss}
N 2080 -100 2040 -100 {lab=ibias}
C {devices/lab_pin.sym} 2040 -100 0 0 {name=l84 lab=ibias}
T {Miller capacitor, top plate on yz} 1060 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -300 0 0 {name=CC model=cap_mim_m3_1 W=28 L=28 MF=1 spiceprefix=X}
N 1100 -330 1140 -330 {lab=yz}
C {devices/lab_pin.sym} 1140 -330 0 1 {name=l85 lab=yz}
N 1100 -270 1140 -270 {lab=out}
C {devices/lab_pin.sym} 1140 -270 0 1 {name=l86 lab=out}
T {nulling resistor, first p+ poly segment, 0.35 by 34 um} 1560 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 -300 0 0 {name=RZ1
L=34
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 1600 -330 1640 -330 {lab=y}
C {devices/lab_pin.sym} 1640 -330 0 1 {name=l87 lab=y}
N 1600 -270 1640 -270 {lab=mid}
C {devices/lab_pin.sym} 1640 -270 0 1 {name=l88 lab=mid}
N 1580 -300 1540 -300 {lab=vss}
C {devices/lab_pin.sym} 1540 -300 0 0 {name=l89 lab=vss}
T {nulling resistor, second p+ poly segment, 0.35 by 34 um} 2060 -380 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2100 -300 0 0 {name=RZ2
L=34
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 2100 -330 2140 -330 {lab=mid}
C {devices/lab_pin.sym} 2140 -330 0 1 {name=l90 lab=mid}
N 2100 -270 2140 -270 {lab=yz}
C {devices/lab_pin.sym} 2140 -270 0 1 {name=l91 lab=yz}
N 2080 -300 2040 -300 {lab=vss}
C {devices/lab_pin.sym} 2040 -300 0 0 {name=l92 lab=vss}
