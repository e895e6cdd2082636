v {xschem version=3.4.7 file_version=1.2
* D flip-flop
}
G {}
K {}
V {}
S {}
F {}
E {}
T {Static master-slave D flip-flop: q takes d at the rising edge of clk} -200 -820 0 0 0.4 0.4 {}
C {devices/ipin.sym} -160 -740 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -160 -710 0 0 {name=p2 lab=d}
C {devices/opin.sym} -160 -680 0 0 {name=p3 lab=q}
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
T {inverter
clkb -> clki} 340 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP2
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
N 380 -300 340 -300 {lab=clkb}
C {devices/lab_pin.sym} 340 -300 0 0 {name=l8 lab=clkb}
N 420 -300 500 -300 {lab=vdd}
C {devices/lab_pin.sym} 500 -300 0 1 {name=l9 lab=vdd}
N 420 -330 500 -330 {lab=vdd}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l10 lab=vdd}
N 420 -270 500 -270 {lab=clki}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l11 lab=clki}
N 420 -270 420 -230 {lab=clki}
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
N 380 -200 340 -200 {lab=clkb}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l12 lab=clkb}
N 420 -200 500 -200 {lab=vss}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l13 lab=vss}
N 420 -170 500 -170 {lab=vss}
C {devices/lab_pin.sym} 500 -170 0 1 {name=l14 lab=vss}
T {clocked inverter
d -> m
on while clkb is high} 640 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -400 0 0 {name=MP3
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
N 680 -400 640 -400 {lab=clki}
C {devices/lab_pin.sym} 640 -400 0 0 {name=l15 lab=clki}
N 720 -400 800 -400 {lab=vdd}
C {devices/lab_pin.sym} 800 -400 0 1 {name=l16 lab=vdd}
N 720 -430 800 -430 {lab=vdd}
C {devices/lab_pin.sym} 800 -430 0 1 {name=l17 lab=vdd}
N 720 -370 800 -370 {lab=x1}
C {devices/lab_pin.sym} 800 -370 0 1 {name=l18 lab=x1}
N 720 -370 720 -330 {lab=x1}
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
N 680 -300 640 -300 {lab=d}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l19 lab=d}
N 720 -300 800 -300 {lab=vdd}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l20 lab=vdd}
N 720 -270 800 -270 {lab=m}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l21 lab=m}
N 720 -270 720 -230 {lab=m}
C {sky130_fd_pr/nfet_01v8.sym} 700 -200 0 0 {name=MN3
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
N 680 -200 640 -200 {lab=d}
C {devices/lab_pin.sym} 640 -200 0 0 {name=l22 lab=d}
N 720 -200 800 -200 {lab=vss}
C {devices/lab_pin.sym} 800 -200 0 1 {name=l23 lab=vss}
N 720 -170 800 -170 {lab=x2}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l24 lab=x2}
N 720 -170 720 -130 {lab=x2}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=MN4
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
N 680 -100 640 -100 {lab=clkb}
C {devices/lab_pin.sym} 640 -100 0 0 {name=l25 lab=clkb}
N 720 -100 800 -100 {lab=vss}
C {devices/lab_pin.sym} 800 -100 0 1 {name=l26 lab=vss}
N 720 -70 800 -70 {lab=vss}
C {devices/lab_pin.sym} 800 -70 0 1 {name=l27 lab=vss}
T {inverter
m -> mb} 940 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MP5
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
N 980 -300 940 -300 {lab=m}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l28 lab=m}
N 1020 -300 1100 -300 {lab=vdd}
C {devices/lab_pin.sym} 1100 -300 0 1 {name=l29 lab=vdd}
N 1020 -330 1100 -330 {lab=vdd}
C {devices/lab_pin.sym} 1100 -330 0 1 {name=l30 lab=vdd}
N 1020 -270 1100 -270 {lab=mb}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l31 lab=mb}
N 1020 -270 1020 -230 {lab=mb}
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
N 980 -200 940 -200 {lab=m}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l32 lab=m}
N 1020 -200 1100 -200 {lab=vss}
C {devices/lab_pin.sym} 1100 -200 0 1 {name=l33 lab=vss}
N 1020 -170 1100 -170 {lab=vss}
C {devices/lab_pin.sym} 1100 -170 0 1 {name=l34 lab=vss}
T {clocked inverter
mb -> m
on while clki is high} 1240 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=MP6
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
N 1280 -400 1240 -400 {lab=clkb}
C {devices/lab_pin.sym} 1240 -400 0 0 {name=l35 lab=clkb}
N 1320 -400 1400 -400 {lab=vdd}
C {devices/lab_pin.sym} 1400 -400 0 1 {name=l36 lab=vdd}
N 1320 -430 1400 -430 {lab=vdd}
C {devices/lab_pin.sym} 1400 -430 0 1 {name=l37 lab=vdd}
N 1320 -370 1400 -370 {lab=x3}
C {devices/lab_pin.sym} 1400 -370 0 1 {name=l38 lab=x3}
N 1320 -370 1320 -330 {lab=x3}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -300 0 0 {name=MP7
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
N 1280 -300 1240 -300 {lab=mb}
C {devices/lab_pin.sym} 1240 -300 0 0 {name=l39 lab=mb}
N 1320 -300 1400 -300 {lab=vdd}
C {devices/lab_pin.sym} 1400 -300 0 1 {name=l40 lab=vdd}
N 1320 -270 1400 -270 {lab=m}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=l41 lab=m}
N 1320 -270 1320 -230 {lab=m}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -200 0 0 {name=MN6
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
N 1280 -200 1240 -200 {lab=mb}
C {devices/lab_pin.sym} 1240 -200 0 0 {name=l42 lab=mb}
N 1320 -200 1400 -200 {lab=vss}
C {devices/lab_pin.sym} 1400 -200 0 1 {name=l43 lab=vss}
N 1320 -170 1400 -170 {lab=x4}
C {devices/lab_pin.sym} 1400 -170 0 1 {name=l44 lab=x4}
N 1320 -170 1320 -130 {lab=x4}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=MN7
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
N 1280 -100 1240 -100 {lab=clki}
C {devices/lab_pin.sym} 1240 -100 0 0 {name=l45 lab=clki}
N 1320 -100 1400 -100 {lab=vss}
C {devices/lab_pin.sym} 1400 -100 0 1 {name=l46 lab=vss}
N 1320 -70 1400 -70 {lab=vss}
C {devices/lab_pin.sym} 1400 -70 0 1 {name=l47 lab=vss}
T {clocked inverter
m -> s
on while clki is high} 1540 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -400 0 0 {name=MP8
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
N 1580 -400 1540 -400 {lab=clkb}
C {devices/lab_pin.sym} 1540 -400 0 0 {name=l48 lab=clkb}
N 1620 -400 1700 -400 {lab=vdd}
C {devices/lab_pin.sym} 1700 -400 0 1 {name=l49 lab=vdd}
N 1620 -430 1700 -430 {lab=vdd}
C {devices/lab_pin.sym} 1700 -430 0 1 {name=l50 lab=vdd}
N 1620 -370 1700 -370 {lab=x5}
C {devices/lab_pin.sym} 1700 -370 0 1 {name=l51 lab=x5}
N 1620 -370 1620 -330 {lab=x5}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -300 0 0 {name=MP9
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
N 1580 -300 1540 -300 {lab=m}
C {devices/lab_pin.sym} 1540 -300 0 0 {name=l52 lab=m}
N 1620 -300 1700 -300 {lab=vdd}
C {devices/lab_pin.sym} 1700 -300 0 1 {name=l53 lab=vdd}
N 1620 -270 1700 -270 {lab=s}
C {devices/lab_pin.sym} 1700 -270 0 1 {name=l54 lab=s}
N 1620 -270 1620 -230 {lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MN8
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
N 1580 -200 1540 -200 {lab=m}
C {devices/lab_pin.sym} 1540 -200 0 0 {name=l55 lab=m}
N 1620 -200 1700 -200 {lab=vss}
C {devices/lab_pin.sym} 1700 -200 0 1 {name=l56 lab=vss}
N 1620 -170 1700 -170 {lab=x6}
C {devices/lab_pin.sym} 1700 -170 0 1 {name=l57 lab=x6}
N 1620 -170 1620 -130 {lab=x6}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MN9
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
N 1580 -100 1540 -100 {lab=clki}
C {devices/lab_pin.sym} 1540 -100 0 0 {name=l58 lab=clki}
N 1620 -100 1700 -100 {lab=vss}
C {devices/lab_pin.sym} 1700 -100 0 1 {name=l59 lab=vss}
N 1620 -70 1700 -70 {lab=vss}
C {devices/lab_pin.sym} 1700 -70 0 1 {name=l60 lab=vss}
T {inverter
s -> qb} 1840 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -300 0 0 {name=MP10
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
N 1880 -300 1840 -300 {lab=s}
C {devices/lab_pin.sym} 1840 -300 0 0 {name=l61 lab=s}
N 1920 -300 2000 -300 {lab=vdd}
C {devices/lab_pin.sym} 2000 -300 0 1 {name=l62 lab=vdd}
N 1920 -330 2000 -330 {lab=vdd}
C {devices/lab_pin.sym} 2000 -330 0 1 {name=l63 lab=vdd}
N 1920 -270 2000 -270 {lab=qb}
C {devices/lab_pin.sym} 2000 -270 0 1 {name=l64 lab=qb}
N 1920 -270 1920 -230 {lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -200 0 0 {name=MN10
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
N 1880 -200 1840 -200 {lab=s}
C {devices/lab_pin.sym} 1840 -200 0 0 {name=l65 lab=s}
N 1920 -200 2000 -200 {lab=vss}
C {devices/lab_pin.sym} 2000 -200 0 1 {name=l66 lab=vss}
N 1920 -170 2000 -170 {lab=vss}
C {devices/lab_pin.sym} 2000 -170 0 1 {name=l67 lab=vss}
T {clocked inverter
qb -> s
on while clkb is high} 2140 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -400 0 0 {name=MP11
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
N 2180 -400 2140 -400 {lab=clki}
C {devices/lab_pin.sym} 2140 -400 0 0 {name=l68 lab=clki}
N 2220 -400 2300 -400 {lab=vdd}
C {devices/lab_pin.sym} 2300 -400 0 1 {name=l69 lab=vdd}
N 2220 -430 2300 -430 {lab=vdd}
C {devices/lab_pin.sym} 2300 -430 0 1 {name=l70 lab=vdd}
N 2220 -370 2300 -370 {lab=x7}
C {devices/lab_pin.sym} 2300 -370 0 1 {name=l71 lab=x7}
N 2220 -370 2220 -330 {lab=x7}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -300 0 0 {name=MP12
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
N 2180 -300 2140 -300 {lab=qb}
C {devices/lab_pin.sym} 2140 -300 0 0 {name=l72 lab=qb}
N 2220 -300 2300 -300 {lab=vdd}
C {devices/lab_pin.sym} 2300 -300 0 1 {name=l73 lab=vdd}
N 2220 -270 2300 -270 {lab=s}
C {devices/lab_pin.sym} 2300 -270 0 1 {name=l74 lab=s}
N 2220 -270 2220 -230 {lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -200 0 0 {name=MN11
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
N 2180 -200 2140 -200 {lab=qb}
C {devices/lab_pin.sym} 2140 -200 0 0 {name=l75 lab=qb}
N 2220 -200 2300 -200 {lab=vss}
C {devices/lab_pin.sym} 2300 -200 0 1 {name=l76 lab=vss}
N 2220 -170 2300 -170 {lab=x8}
C {devices/lab_pin.sym} 2300 -170 0 1 {name=l77 lab=x8}
N 2220 -170 2220 -130 {lab=x8}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=MN12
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
N 2180 -100 2140 -100 {lab=clkb}
C {devices/lab_pin.sym} 2140 -100 0 0 {name=l78 lab=clkb}
N 2220 -100 2300 -100 {lab=vss}
C {devices/lab_pin.sym} 2300 -100 0 1 {name=l79 lab=vss}
N 2220 -70 2300 -70 {lab=vss}
C {devices/lab_pin.sym} 2300 -70 0 1 {name=l80 lab=vss}
T {inverter
qb -> q} 2440 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -300 0 0 {name=MP13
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
N 2480 -300 2440 -300 {lab=qb}
C {devices/lab_pin.sym} 2440 -300 0 0 {name=l81 lab=qb}
N 2520 -300 2600 -300 {lab=vdd}
C {devices/lab_pin.sym} 2600 -300 0 1 {name=l82 lab=vdd}
N 2520 -330 2600 -330 {lab=vdd}
C {devices/lab_pin.sym} 2600 -330 0 1 {name=l83 lab=vdd}
N 2520 -270 2600 -270 {lab=q}
C {devices/lab_pin.sym} 2600 -270 0 1 {name=l84 lab=q}
N 2520 -270 2520 -230 {lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 2500 -200 0 0 {name=MN13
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
N 2480 -200 2440 -200 {lab=qb}
C {devices/lab_pin.sym} 2440 -200 0 0 {name=l85 lab=qb}
N 2520 -200 2600 -200 {lab=vss}
C {devices/lab_pin.sym} 2600 -200 0 1 {name=l86 lab=vss}
N 2520 -170 2600 -170 {lab=vss}
C {devices/lab_pin.sym} 2600 -170 0 1 {name=l87 lab=vss}
