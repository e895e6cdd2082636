v {xschem version=3.4.7 file_version=1.2
* Two-input NAND gate
}
G {}
K {}
V {}
S {}
F {}
E {}
T {Two-input NAND: y is low only when a and b are both high; series nfets, parallel pfets} -200 -820 0 0 0.4 0.4 {}
C {devices/ipin.sym} -160 -740 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -160 -710 0 0 {name=p2 lab=b}
C {devices/opin.sym} -160 -680 0 0 {name=p3 lab=y}
C {devices/iopin.sym} -160 -650 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -160 -620 0 0 {name=p5 lab=vss}
T {NAND
a, b -> y} 40 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -300 0 0 {name=MP1
W=0.6
L=0.25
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
N 80 -300 40 -300 {lab=a}
C {devices/lab_pin.sym} 40 -300 0 0 {name=l1 lab=a}
N 120 -300 200 -300 {lab=vdd}
C {devices/lab_pin.sym} 200 -300 0 1 {name=l2 lab=vdd}
N 120 -330 200 -330 {lab=vdd}
C {devices/lab_pin.sym} 200 -330 0 1 {name=l3 lab=vdd}
N 120 -270 200 -270 {lab=y}
C {devices/lab_pin.sym} 200 -270 0 1 {name=l4 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 380 -300 0 0 {name=MP2
W=0.6
L=0.25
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
N 360 -300 320 -300 {lab=b}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l5 lab=b}
N 400 -300 480 -300 {lab=vdd}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l6 lab=vdd}
N 400 -330 480 -330 {lab=vdd}
C {devices/lab_pin.sym} 480 -330 0 1 {name=l7 lab=vdd}
N 400 -270 480 -270 {lab=y}
C {devices/lab_pin.sym} 480 -270 0 1 {name=l8 lab=y}
N 120 -270 120 -230 {lab=y}
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=MN1
W=0.6
L=0.15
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
N 80 -200 40 -200 {lab=a}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l9 lab=a}
N 120 -200 200 -200 {lab=vss}
C {devices/lab_pin.sym} 200 -200 0 1 {name=l10 lab=vss}
N 120 -170 200 -170 {lab=x1}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l11 lab=x1}
N 120 -170 120 -130 {lab=x1}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=MN2
W=0.6
L=0.15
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
N 80 -100 40 -100 {lab=b}
C {devices/lab_pin.sym} 40 -100 0 0 {name=l12 lab=b}
N 120 -100 200 -100 {lab=vss}
C {devices/lab_pin.sym} 200 -100 0 1 {name=l13 lab=vss}
N 120 -70 200 -70 {lab=vss}
C {devices/lab_pin.sym} 200 -70 0 1 {name=l14 lab=vss}
