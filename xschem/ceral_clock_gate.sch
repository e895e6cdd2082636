v {xschem version=3.4.7 file_version=1.2
* Latch-based clock gate
}
G {}
K {}
V {}
S {}
F {}
E {}
T {Latch-based clock gate: a latch passes en while clk is low and holds it while clk is high, and gclk is clk AND the latched en} -200 -820 0 0 0.4 0.4 {}
C {devices/ipin.sym} -160 -740 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -160 -710 0 0 {name=p2 lab=en}
C {devices/opin.sym} -160 -680 0 0 {name=p3 lab=gclk}
C {devices/iopin.sym} -160 -650 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -160 -620 0 0 {name=p5 lab=vss}
T {inverter
clk -> clkb} 40 -540 0 0 0.25 0.25 {}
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
N 80 -300 40 -300 {lab=clk}
C {devices/lab_pin.sym} 40 -300 0 0 {name=l1 lab=clk}
N 120 -300 200 -300 {lab=vdd}
C {devices/lab_pin.sym} 200 -300 0 1 {name=l2 lab=vdd}
N 120 -330 200 -330 {lab=vdd}
C {devices/lab_pin.sym} 200 -330 0 1 {name=l3 lab=vdd}
N 120 -270 200 -270 {lab=clkb}
C {devices/lab_pin.sym} 200 -270 0 1 {name=l4 lab=clkb}
N 120 -270 120 -230 {lab=clkb}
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
N 80 -200 40 -200 {lab=clk}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l5 lab=clk}
N 120 -200 200 -200 {lab=vss}
C {devices/lab_pin.sym} 200 -200 0 1 {name=l6 lab=vss}
N 120 -170 200 -170 {lab=vss}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l7 lab=vss}
T {clocked inverter
en -> nb
on while clkb is high} 340 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MP2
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
N 380 -400 340 -400 {lab=clk}
C {devices/lab_pin.sym} 340 -400 0 0 {name=l8 lab=clk}
N 420 -400 500 -400 {lab=vdd}
C {devices/lab_pin.sym} 500 -400 0 1 {name=l9 lab=vdd}
N 420 -430 500 -430 {lab=vdd}
C {devices/lab_pin.sym} 500 -430 0 1 {name=l10 lab=vdd}
N 420 -370 500 -370 {lab=x1}
C {devices/lab_pin.sym} 500 -370 0 1 {name=l11 lab=x1}
N 420 -370 420 -330 {lab=x1}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP3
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
N 380 -300 340 -300 {lab=en}
C {devices/lab_pin.sym} 340 -300 0 0 {name=l12 lab=en}
N 420 -300 500 -300 {lab=vdd}
C {devices/lab_pin.sym} 500 -300 0 1 {name=l13 lab=vdd}
N 420 -270 500 -270 {lab=nb}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l14 lab=nb}
N 420 -270 420 -230 {lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=MN2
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
N 380 -200 340 -200 {lab=en}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l15 lab=en}
N 420 -200 500 -200 {lab=vss}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l16 lab=vss}
N 420 -170 500 -170 {lab=x2}
C {devices/lab_pin.sym} 500 -170 0 1 {name=l17 lab=x2}
N 420 -170 420 -130 {lab=x2}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MN3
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
N 380 -100 340 -100 {lab=clkb}
C {devices/lab_pin.sym} 340 -100 0 0 {name=l18 lab=clkb}
N 420 -100 500 -100 {lab=vss}
C {devices/lab_pin.sym} 500 -100 0 1 {name=l19 lab=vss}
N 420 -70 500 -70 {lab=vss}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l20 lab=vss}
T {inverter
nb -> n} 640 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MP4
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
N 680 -300 640 -300 {lab=nb}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l21 lab=nb}
N 720 -300 800 -300 {lab=vdd}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l22 lab=vdd}
N 720 -330 800 -330 {lab=vdd}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l23 lab=vdd}
N 720 -270 800 -270 {lab=n}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l24 lab=n}
N 720 -270 720 -230 {lab=n}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MN4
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
N 680 -200 640 -200 {lab=nb}
C {devices/lab_pin.sym} 640 -200 0 0 {name=l25 lab=nb}
N 720 -200 800 -200 {lab=vss}
C {devices/lab_pin.sym} 800 -200 0 1 {name=l26 lab=vss}
N 720 -170 800 -170 {lab=vss}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l27 lab=vss}
T {clocked inverter
n -> nb
on while clk is high} 940 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MP5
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
N 980 -400 940 -400 {lab=clkb}
C {devices/lab_pin.sym} 940 -400 0 0 {name=l28 lab=clkb}
N 1020 -400 1100 -400 {lab=vdd}
C {devices/lab_pin.sym} 1100 -400 0 1 {name=l29 lab=vdd}
N 1020 -430 1100 -430 {lab=vdd}
C {devices/lab_pin.sym} 1100 -430 0 1 {name=l30 lab=vdd}
N 1020 -370 1100 -370 {lab=x3}
C {devices/lab_pin.sym} 1100 -370 0 1 {name=l31 lab=x3}
N 1020 -370 1020 -330 {lab=x3}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MP6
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
N 980 -300 940 -300 {lab=n}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l32 lab=n}
N 1020 -300 1100 -300 {lab=vdd}
C {devices/lab_pin.sym} 1100 -300 0 1 {name=l33 lab=vdd}
N 1020 -270 1100 -270 {lab=nb}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l34 lab=nb}
N 1020 -270 1020 -230 {lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MN5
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
N 980 -200 940 -200 {lab=n}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l35 lab=n}
N 1020 -200 1100 -200 {lab=vss}
C {devices/lab_pin.sym} 1100 -200 0 1 {name=l36 lab=vss}
N 1020 -170 1100 -170 {lab=x4}
C {devices/lab_pin.sym} 1100 -170 0 1 {name=l37 lab=x4}
N 1020 -170 1020 -130 {lab=x4}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MN6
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
N 980 -100 940 -100 {lab=clk}
C {devices/lab_pin.sym} 940 -100 0 0 {name=l38 lab=clk}
N 1020 -100 1100 -100 {lab=vss}
C {devices/lab_pin.sym} 1100 -100 0 1 {name=l39 lab=vss}
N 1020 -70 1100 -70 {lab=vss}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l40 lab=vss}
T {NOR
clkb, nb -> gclk} 1240 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MP7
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
N 1280 -400 1240 -400 {lab=nb}
C {devices/lab_pin.sym} 1240 -400 0 0 {name=l41 lab=nb}
N 1320 -400 1400 -400 {lab=vdd}
C {devices/lab_pin.sym} 1400 -400 0 1 {name=l42 lab=vdd}
N 1320 -430 1400 -430 {lab=vdd}
C {devices/lab_pin.sym} 1400 -430 0 1 {name=l43 lab=vdd}
N 1320 -370 1400 -370 {lab=x5}
C {devices/lab_pin.sym} 1400 -370 0 1 {name=l44 lab=x5}
N 1320 -370 1320 -330 {lab=x5}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MP8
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
N 1280 -300 1240 -300 {lab=clkb}
C {devices/lab_pin.sym} 1240 -300 0 0 {name=l45 lab=clkb}
N 1320 -300 1400 -300 {lab=vdd}
C {devices/lab_pin.sym} 1400 -300 0 1 {name=l46 lab=vdd}
N 1320 -270 1400 -270 {lab=gclk}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=l47 lab=gclk}
N 1320 -270 1320 -230 {lab=gclk}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=MN7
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
N 1280 -200 1240 -200 {lab=clkb}
C {devices/lab_pin.sym} 1240 -200 0 0 {name=l48 lab=clkb}
N 1320 -200 1400 -200 {lab=vss}
C {devices/lab_pin.sym} 1400 -200 0 1 {name=l49 lab=vss}
N 1320 -170 1400 -170 {lab=vss}
C {devices/lab_pin.sym} 1400 -170 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -200 0 0 {name=MN8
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
N 1560 -200 1520 -200 {lab=nb}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l51 lab=nb}
N 1600 -200 1680 -200 {lab=vss}
C {devices/lab_pin.sym} 1680 -200 0 1 {name=l52 lab=vss}
N 1600 -230 1680 -230 {lab=gclk}
C {devices/lab_pin.sym} 1680 -230 0 1 {name=l53 lab=gclk}
N 1600 -170 1680 -170 {lab=vss}
C {devices/lab_pin.sym} 1680 -170 0 1 {name=l54 lab=vss}
