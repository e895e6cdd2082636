v {xschem version=3.4.7 file_version=1.2
* Logic inverter
}
G {}
K {}
V {}
S {}
F {}
E {}
T {Logic inverter: y is the inverse of a; one nfet and one pfet} -200 -820 0 0 0.4 0.4 {}
C {devices/ipin.sym} -160 -740 0 0 {name=p1 lab=a}
C {devices/opin.sym} -160 -710 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -160 -680 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -160 -650 0 0 {name=p4 lab=vss}
T {inverter
a -> y} 40 -540 0 0 0.25 0.25 {}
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
C {devices/lab_pin.sym} 40 -200 0 0 {name=l5 lab=a}
N 120 -200 200 -200 {lab=vss}
C {devices/lab_pin.sym} 200 -200 0 1 {name=l6 lab=vss}
N 120 -170 200 -170 {lab=vss}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l7 lab=vss}
