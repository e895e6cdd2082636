v {xschem version=3.4.7 file_version=1.2
* StrongARM input stage of the Ceral comparator
}
G {}
K {}
V {}
S {}
F {}
E {}
T {StrongARM comparator input stage: 4 tail fingers, 16 + 16 input fingers, no dummies} -40 -560 0 0 0.4 0.4 {}
T {input pair, 16 fingers a side, W = 4 um, L = 0.5 um} 160 -330 0 0 0.3 0.3 {}
T {tail, 4 fingers, W = 1 um, L = 2 um} 160 -130 0 0 0.3 0.3 {}
N 280 -270 320 -270 {lab=p}
N 280 -240 320 -240 {lab=vss}
N 280 -210 320 -210 {lab=tail}
N 240 -240 200 -240 {lab=inp}
N 580 -270 620 -270 {lab=q}
N 580 -240 620 -240 {lab=vss}
N 580 -210 620 -210 {lab=tail}
N 540 -240 500 -240 {lab=inn}
N 430 -70 470 -70 {lab=tail}
N 430 -40 470 -40 {lab=vss}
N 430 -10 470 -10 {lab=vss}
N 390 -40 350 -40 {lab=clk}
C {devices/ipin.sym} 0 -460 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 -430 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} 0 -400 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 0 -370 0 0 {name=p4 lab=p}
C {devices/opin.sym} 0 -340 0 0 {name=p5 lab=q}
C {devices/iopin.sym} 0 -310 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 -240 0 0 {name=MA[15:0]
W=4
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
C {devices/lab_pin.sym} 320 -270 0 1 {name=l7 lab=p}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 320 -210 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 200 -240 0 0 {name=l10 lab=inp}
C {sky130_fd_pr/nfet_01v8.sym} 560 -240 0 0 {name=MB[15:0]
W=4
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
C {devices/lab_pin.sym} 620 -270 0 1 {name=l11 lab=q}
C {devices/lab_pin.sym} 620 -240 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 620 -210 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 500 -240 0 0 {name=l14 lab=inn}
C {sky130_fd_pr/nfet_01v8.sym} 410 -40 0 0 {name=MT[3:0]
W=1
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
C {devices/lab_pin.sym} 470 -70 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 470 -40 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 470 -10 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 350 -40 0 0 {name=l18 lab=clk}
