v {xschem version=3.4.7 file_version=1.2
* StrongARM comparator of the Ceral converter
}
G {}
K {}
V {}
S {}
F {}
E {}
T {StrongARM comparator with inverter buffers and a NOR SR latch, no dummies} -40 -760 0 0 0.4 0.4 {}
T {input stage} -40 -400 0 0 0.3 0.3 {}
T {NMOS cross pair, 4 fingers a side, W = 2 um, L = 0.5 um} 360 -760 0 0 0.3 0.3 {}
T {PMOS cross pair, 4 fingers a side, W = 2 um, L = 0.5 um} 360 -560 0 0 0.3 0.3 {}
T {reset switches, W = 1.5 um, L = 0.15 um} 360 -360 0 0 0.3 0.3 {}
T {buffers xb = not x, yb = not y} 1060 -760 0 0 0.3 0.3 {}
T {NOR SR latch: outp = NOR(yb, outn), outn = NOR(xb, outp)} 1060 -410 0 0 0.3 0.3 {}
N 40 -330 10 -330 {lab=inp}
N 40 -310 10 -310 {lab=inn}
N 40 -290 10 -290 {lab=clk}
N 40 -270 10 -270 {lab=vss}
N 200 -330 230 -330 {lab=p}
N 200 -310 230 -310 {lab=q}
N 480 -690 520 -690 {lab=x}
N 480 -660 520 -660 {lab=vss}
N 480 -630 520 -630 {lab=p}
N 440 -660 400 -660 {lab=y}
N 780 -690 820 -690 {lab=y}
N 780 -660 820 -660 {lab=vss}
N 780 -630 820 -630 {lab=q}
N 740 -660 700 -660 {lab=x}
N 480 -490 520 -490 {lab=vdd}
N 480 -460 520 -460 {lab=vdd}
N 480 -430 520 -430 {lab=x}
N 440 -460 400 -460 {lab=y}
N 780 -490 820 -490 {lab=vdd}
N 780 -460 820 -460 {lab=vdd}
N 780 -430 820 -430 {lab=y}
N 740 -460 700 -460 {lab=x}
N 480 -290 520 -290 {lab=vdd}
N 480 -260 520 -260 {lab=vdd}
N 480 -230 520 -230 {lab=p}
N 440 -260 400 -260 {lab=clk}
N 780 -290 820 -290 {lab=vdd}
N 780 -260 820 -260 {lab=vdd}
N 780 -230 820 -230 {lab=q}
N 740 -260 700 -260 {lab=clk}
N 480 -140 520 -140 {lab=vdd}
N 480 -110 520 -110 {lab=vdd}
N 480 -80 520 -80 {lab=x}
N 440 -110 400 -110 {lab=clk}
N 780 -140 820 -140 {lab=vdd}
N 780 -110 820 -110 {lab=vdd}
N 780 -80 820 -80 {lab=y}
N 740 -110 700 -110 {lab=clk}
N 1180 -690 1220 -690 {lab=vdd}
N 1180 -660 1220 -660 {lab=vdd}
N 1180 -630 1220 -630 {lab=xb}
N 1140 -660 1100 -660 {lab=x}
N 1180 -540 1220 -540 {lab=xb}
N 1180 -510 1220 -510 {lab=vss}
N 1180 -480 1220 -480 {lab=vss}
N 1140 -510 1100 -510 {lab=x}
N 1480 -690 1520 -690 {lab=vdd}
N 1480 -660 1520 -660 {lab=vdd}
N 1480 -630 1520 -630 {lab=yb}
N 1440 -660 1400 -660 {lab=y}
N 1480 -540 1520 -540 {lab=yb}
N 1480 -510 1520 -510 {lab=vss}
N 1480 -480 1520 -480 {lab=vss}
N 1440 -510 1400 -510 {lab=y}
N 1180 -340 1220 -340 {lab=vdd}
N 1180 -310 1220 -310 {lab=vdd}
N 1180 -280 1220 -280 {lab=n1}
N 1140 -310 1100 -310 {lab=outn}
N 1180 -190 1220 -190 {lab=n1}
N 1180 -160 1220 -160 {lab=vdd}
N 1180 -130 1220 -130 {lab=outp}
N 1140 -160 1100 -160 {lab=yb}
N 1180 -40 1220 -40 {lab=outp}
N 1180 -10 1220 -10 {lab=vss}
N 1180 20 1220 20 {lab=vss}
N 1140 -10 1100 -10 {lab=yb}
N 1180 110 1220 110 {lab=outp}
N 1180 140 1220 140 {lab=vss}
N 1180 170 1220 170 {lab=vss}
N 1140 140 1100 140 {lab=outn}
N 1480 -340 1520 -340 {lab=vdd}
N 1480 -310 1520 -310 {lab=vdd}
N 1480 -280 1520 -280 {lab=n2}
N 1440 -310 1400 -310 {lab=outp}
N 1480 -190 1520 -190 {lab=n2}
N 1480 -160 1520 -160 {lab=vdd}
N 1480 -130 1520 -130 {lab=outn}
N 1440 -160 1400 -160 {lab=xb}
N 1480 -40 1520 -40 {lab=outn}
N 1480 -10 1520 -10 {lab=vss}
N 1480 20 1520 20 {lab=vss}
N 1440 -10 1400 -10 {lab=xb}
N 1480 110 1520 110 {lab=outn}
N 1480 140 1520 140 {lab=vss}
N 1480 170 1520 170 {lab=vss}
N 1440 140 1400 140 {lab=outp}
C {devices/ipin.sym} 0 -660 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 -630 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} 0 -600 0 0 {name=p3 lab=clk}
C {devices/opin.sym} 0 -570 0 0 {name=p4 lab=outp}
C {devices/opin.sym} 0 -540 0 0 {name=p5 lab=outn}
C {devices/iopin.sym} 0 -510 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} 0 -480 0 0 {name=p7 lab=vss}
C {comparator_stage.sym} 120 -300 0 0 {name=xstage}
C {devices/lab_pin.sym} 10 -330 0 0 {name=l8 lab=inp}
C {devices/lab_pin.sym} 10 -310 0 0 {name=l9 lab=inn}
C {devices/lab_pin.sym} 10 -290 0 0 {name=l10 lab=clk}
C {devices/lab_pin.sym} 10 -270 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 230 -330 0 1 {name=l12 lab=p}
C {devices/lab_pin.sym} 230 -310 0 1 {name=l13 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 460 -660 0 0 {name=MNX[3:0]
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
C {devices/lab_pin.sym} 520 -690 0 1 {name=l14 lab=x}
C {devices/lab_pin.sym} 520 -660 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 520 -630 0 1 {name=l16 lab=p}
C {devices/lab_pin.sym} 400 -660 0 0 {name=l17 lab=y}
C {sky130_fd_pr/nfet_01v8.sym} 760 -660 0 0 {name=MNY[3:0]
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
C {devices/lab_pin.sym} 820 -690 0 1 {name=l18 lab=y}
C {devices/lab_pin.sym} 820 -660 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 820 -630 0 1 {name=l20 lab=q}
C {devices/lab_pin.sym} 700 -660 0 0 {name=l21 lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 460 -460 0 0 {name=MPX[3:0]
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
C {devices/lab_pin.sym} 520 -490 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 520 -460 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l24 lab=x}
C {devices/lab_pin.sym} 400 -460 0 0 {name=l25 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 760 -460 0 0 {name=MPY[3:0]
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
C {devices/lab_pin.sym} 820 -490 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 820 -460 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 820 -430 0 1 {name=l28 lab=y}
C {devices/lab_pin.sym} 700 -460 0 0 {name=l29 lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 460 -260 0 0 {name=MRP
W=1.5
L=0.15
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
C {devices/lab_pin.sym} 520 -290 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 520 -260 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l32 lab=p}
C {devices/lab_pin.sym} 400 -260 0 0 {name=l33 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 760 -260 0 0 {name=MRQ
W=1.5
L=0.15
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
C {devices/lab_pin.sym} 820 -290 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 820 -260 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l36 lab=q}
C {devices/lab_pin.sym} 700 -260 0 0 {name=l37 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 460 -110 0 0 {name=MRX
W=1.5
L=0.15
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
C {devices/lab_pin.sym} 520 -140 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 520 -110 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l40 lab=x}
C {devices/lab_pin.sym} 400 -110 0 0 {name=l41 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 760 -110 0 0 {name=MRY
W=1.5
L=0.15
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
C {devices/lab_pin.sym} 820 -140 0 1 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 820 -110 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 820 -80 0 1 {name=l44 lab=y}
C {devices/lab_pin.sym} 700 -110 0 0 {name=l45 lab=clk}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -660 0 0 {name=MIXP
W=3
L=0.15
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
C {devices/lab_pin.sym} 1220 -690 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1220 -660 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l48 lab=xb}
C {devices/lab_pin.sym} 1100 -660 0 0 {name=l49 lab=x}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -510 0 0 {name=MIXN
W=1.5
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
C {devices/lab_pin.sym} 1220 -540 0 1 {name=l50 lab=xb}
C {devices/lab_pin.sym} 1220 -510 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1220 -480 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1100 -510 0 0 {name=l53 lab=x}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -660 0 0 {name=MIYP
W=3
L=0.15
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
C {devices/lab_pin.sym} 1520 -690 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1520 -660 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1520 -630 0 1 {name=l56 lab=yb}
C {devices/lab_pin.sym} 1400 -660 0 0 {name=l57 lab=y}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -510 0 0 {name=MIYN
W=1.5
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
C {devices/lab_pin.sym} 1520 -540 0 1 {name=l58 lab=yb}
C {devices/lab_pin.sym} 1520 -510 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1520 -480 0 1 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1400 -510 0 0 {name=l61 lab=y}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -310 0 0 {name=MLPP2
W=3
L=0.15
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
C {devices/lab_pin.sym} 1220 -340 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1220 -310 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l64 lab=n1}
C {devices/lab_pin.sym} 1100 -310 0 0 {name=l65 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 1160 -160 0 0 {name=MLPP1
W=3
L=0.15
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
C {devices/lab_pin.sym} 1220 -190 0 1 {name=l66 lab=n1}
C {devices/lab_pin.sym} 1220 -160 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l68 lab=outp}
C {devices/lab_pin.sym} 1100 -160 0 0 {name=l69 lab=yb}
C {sky130_fd_pr/nfet_01v8.sym} 1160 -10 0 0 {name=MLPN1
W=1.5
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
C {devices/lab_pin.sym} 1220 -40 0 1 {name=l70 lab=outp}
C {devices/lab_pin.sym} 1220 -10 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1220 20 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1100 -10 0 0 {name=l73 lab=yb}
C {sky130_fd_pr/nfet_01v8.sym} 1160 140 0 0 {name=MLPN2
W=1.5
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
C {devices/lab_pin.sym} 1220 110 0 1 {name=l74 lab=outp}
C {devices/lab_pin.sym} 1220 140 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1100 140 0 0 {name=l77 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -310 0 0 {name=MLNP2
W=3
L=0.15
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
C {devices/lab_pin.sym} 1520 -340 0 1 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1520 -310 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1520 -280 0 1 {name=l80 lab=n2}
C {devices/lab_pin.sym} 1400 -310 0 0 {name=l81 lab=outp}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -160 0 0 {name=MLNP1
W=3
L=0.15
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
C {devices/lab_pin.sym} 1520 -190 0 1 {name=l82 lab=n2}
C {devices/lab_pin.sym} 1520 -160 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1520 -130 0 1 {name=l84 lab=outn}
C {devices/lab_pin.sym} 1400 -160 0 0 {name=l85 lab=xb}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -10 0 0 {name=MLNN1
W=1.5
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
C {devices/lab_pin.sym} 1520 -40 0 1 {name=l86 lab=outn}
C {devices/lab_pin.sym} 1520 -10 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1520 20 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 1400 -10 0 0 {name=l89 lab=xb}
C {sky130_fd_pr/nfet_01v8.sym} 1460 140 0 0 {name=MLNN2
W=1.5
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
C {devices/lab_pin.sym} 1520 110 0 1 {name=l90 lab=outn}
C {devices/lab_pin.sym} 1520 140 0 1 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l92 lab=vss}
C {devices/lab_pin.sym} 1400 140 0 0 {name=l93 lab=outp}
