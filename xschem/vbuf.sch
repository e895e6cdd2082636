v {xschem version=3.4.7 file_version=1.2
* VCM buffer, two-stage Miller op-amp
}
G {}
K {}
V {}
S {}
F {}
E {}
T {VCM buffer: NMOS pair, PMOS mirror load, PMOS second stage, Miller capacitor with its nulling resistor, bias mirror from ibias; dummies are in the layout only} -40 -760 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -700 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -670 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -640 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -200 -610 0 0 {name=p4 lab=vin}
C {devices/ipin.sym} -200 -580 0 0 {name=p5 lab=fb}
C {devices/opin.sym} -200 -550 0 0 {name=p6 lab=out}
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
C {devices/lab_pin.sym} 160 -130 0 1 {name=l1 lab=ibias}
N 120 -100 160 -100 {lab=vss}
C {devices/lab_pin.sym} 160 -100 0 1 {name=l2 lab=vss}
N 120 -70 160 -70 {lab=vss}
C {devices/lab_pin.sym} 160 -70 0 1 {name=l3 lab=vss}
N 80 -100 40 -100 {lab=ibias}
C {devices/lab_pin.sym} 40 -100 0 0 {name=l4 lab=ibias}
T {tail, 4 fingers} 360 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MTAIL[3:0]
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
N 420 -130 460 -130 {lab=tail}
C {devices/lab_pin.sym} 460 -130 0 1 {name=l5 lab=tail}
N 420 -100 460 -100 {lab=vss}
C {devices/lab_pin.sym} 460 -100 0 1 {name=l6 lab=vss}
N 420 -70 460 -70 {lab=vss}
C {devices/lab_pin.sym} 460 -70 0 1 {name=l7 lab=vss}
N 380 -100 340 -100 {lab=ibias}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l8 lab=ibias}
T {second-stage sink, 48 fingers} 660 -180 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MSINK[47:0]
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
N 720 -130 760 -130 {lab=out}
C {devices/lab_pin.sym} 760 -130 0 1 {name=l9 lab=out}
N 720 -100 760 -100 {lab=vss}
C {devices/lab_pin.sym} 760 -100 0 1 {name=l10 lab=vss}
N 720 -70 760 -70 {lab=vss}
C {devices/lab_pin.sym} 760 -70 0 1 {name=l11 lab=vss}
N 680 -100 640 -100 {lab=ibias}
C {devices/lab_pin.sym} 640 -100 0 0 {name=l12 lab=ibias}
T {input pair, 8 fingers a side, W = 4 um, L = 2 um} 60 -380 0 0 0.25 0.25 {}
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
N 120 -330 160 -330 {lab=y}
C {devices/lab_pin.sym} 160 -330 0 1 {name=l13 lab=y}
N 120 -300 160 -300 {lab=vss}
C {devices/lab_pin.sym} 160 -300 0 1 {name=l14 lab=vss}
N 120 -270 160 -270 {lab=tail}
C {devices/lab_pin.sym} 160 -270 0 1 {name=l15 lab=tail}
N 80 -300 40 -300 {lab=vin}
C {devices/lab_pin.sym} 40 -300 0 0 {name=l16 lab=vin}
C {sky130_fd_pr/nfet_01v8.sym} 400 -300 0 0 {name=MB[7:0]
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
N 420 -330 460 -330 {lab=x}
C {devices/lab_pin.sym} 460 -330 0 1 {name=l17 lab=x}
N 420 -300 460 -300 {lab=vss}
C {devices/lab_pin.sym} 460 -300 0 1 {name=l18 lab=vss}
N 420 -270 460 -270 {lab=tail}
C {devices/lab_pin.sym} 460 -270 0 1 {name=l19 lab=tail}
N 380 -300 340 -300 {lab=fb}
C {devices/lab_pin.sym} 340 -300 0 0 {name=l20 lab=fb}
T {load mirror, 4 fingers a side, W = 2 um, L = 2 um} 60 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -500 0 0 {name=MLX[3:0]
W=2
L=2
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
N 120 -530 160 -530 {lab=vdd}
C {devices/lab_pin.sym} 160 -530 0 1 {name=l21 lab=vdd}
N 120 -500 160 -500 {lab=vdd}
C {devices/lab_pin.sym} 160 -500 0 1 {name=l22 lab=vdd}
N 120 -470 160 -470 {lab=x}
C {devices/lab_pin.sym} 160 -470 0 1 {name=l23 lab=x}
N 80 -500 40 -500 {lab=x}
C {devices/lab_pin.sym} 40 -500 0 0 {name=l24 lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 400 -500 0 0 {name=MLY[3:0]
W=2
L=2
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
N 420 -530 460 -530 {lab=vdd}
C {devices/lab_pin.sym} 460 -530 0 1 {name=l25 lab=vdd}
N 420 -500 460 -500 {lab=vdd}
C {devices/lab_pin.sym} 460 -500 0 1 {name=l26 lab=vdd}
N 420 -470 460 -470 {lab=y}
C {devices/lab_pin.sym} 460 -470 0 1 {name=l27 lab=y}
N 380 -500 340 -500 {lab=x}
C {devices/lab_pin.sym} 340 -500 0 0 {name=l28 lab=x}
T {second stage, 40 fingers, W = 2 um, L = 0.5 um} 660 -580 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=MOUT[39:0]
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
N 720 -530 760 -530 {lab=vdd}
C {devices/lab_pin.sym} 760 -530 0 1 {name=l29 lab=vdd}
N 720 -500 760 -500 {lab=vdd}
C {devices/lab_pin.sym} 760 -500 0 1 {name=l30 lab=vdd}
N 720 -470 760 -470 {lab=out}
C {devices/lab_pin.sym} 760 -470 0 1 {name=l31 lab=out}
N 680 -500 640 -500 {lab=y}
C {devices/lab_pin.sym} 640 -500 0 0 {name=l32 lab=y}
T {Miller capacitor, top plate on yz} 660 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -300 0 0 {name=CC model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
N 700 -330 740 -330 {lab=yz}
C {devices/lab_pin.sym} 740 -330 0 1 {name=l33 lab=yz}
N 700 -270 740 -270 {lab=out}
C {devices/lab_pin.sym} 740 -270 0 1 {name=l34 lab=out}
T {nulling resistor, two p+ poly segments of 0.35 by 34 um} 880 -330 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 940 -300 0 0 {name=RZ1
L=34
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 940 -330 980 -330 {lab=y}
C {devices/lab_pin.sym} 980 -330 0 1 {name=l35 lab=y}
N 940 -270 980 -270 {lab=mid}
C {devices/lab_pin.sym} 980 -270 0 1 {name=l36 lab=mid}
N 920 -300 880 -300 {lab=vss}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1100 -300 0 0 {name=RZ2
L=34
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N 1100 -330 1140 -330 {lab=mid}
C {devices/lab_pin.sym} 1140 -330 0 1 {name=l38 lab=mid}
N 1100 -270 1140 -270 {lab=yz}
C {devices/lab_pin.sym} 1140 -270 0 1 {name=l39 lab=yz}
N 1080 -300 1040 -300 {lab=vss}
C {devices/lab_pin.sym} 1040 -300 0 0 {name=l40 lab=vss}
