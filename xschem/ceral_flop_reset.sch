v {xschem version=3.4.7 file_version=1.2
* D flip-flop with reset
}
G {}
K {}
V {}
S {}
F {}
E {}
T {Static master-slave D flip-flop with asynchronous reset: q takes d at the rising edge of clk, and a low rst_n forces q low at once} -200 -820 0 0 0.4 0.4 {}
C {devices/ipin.sym} -160 -740 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -160 -710 0 0 {name=p2 lab=d}
C {devices/ipin.sym} -160 -680 0 0 {name=p3 lab=rst_n}
C {devices/opin.sym} -160 -650 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -160 -620 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -160 -590 0 0 {name=p6 lab=vss}
T {inverter
rst_n -> rst} 40 -540 0 0 0.25 0.25 {}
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
N 80 -300 40 -300 {lab=rst_n}
C {devices/lab_pin.sym} 40 -300 0 0 {name=l1 lab=rst_n}
N 120 -300 200 -300 {lab=vdd}
C {devices/lab_pin.sym} 200 -300 0 1 {name=l2 lab=vdd}
N 120 -330 200 -330 {lab=vdd}
C {devices/lab_pin.sym} 200 -330 0 1 {name=l3 lab=vdd}
N 120 -270 200 -270 {lab=rst}
C {devices/lab_pin.sym} 200 -270 0 1 {name=l4 lab=rst}
N 120 -270 120 -230 {lab=rst}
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
N 80 -200 40 -200 {lab=rst_n}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l5 lab=rst_n}
N 120 -200 200 -200 {lab=vss}
C {devices/lab_pin.sym} 200 -200 0 1 {name=l6 lab=vss}
N 120 -170 200 -170 {lab=vss}
C {devices/lab_pin.sym} 200 -170 0 1 {name=l7 lab=vss}
T {inverter
clk -> clkb} 340 -540 0 0 0.25 0.25 {}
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
N 380 -300 340 -300 {lab=clk}
C {devices/lab_pin.sym} 340 -300 0 0 {name=l8 lab=clk}
N 420 -300 500 -300 {lab=vdd}
C {devices/lab_pin.sym} 500 -300 0 1 {name=l9 lab=vdd}
N 420 -330 500 -330 {lab=vdd}
C {devices/lab_pin.sym} 500 -330 0 1 {name=l10 lab=vdd}
N 420 -270 500 -270 {lab=clkb}
C {devices/lab_pin.sym} 500 -270 0 1 {name=l11 lab=clkb}
N 420 -270 420 -230 {lab=clkb}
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
N 380 -200 340 -200 {lab=clk}
C {devices/lab_pin.sym} 340 -200 0 0 {name=l12 lab=clk}
N 420 -200 500 -200 {lab=vss}
C {devices/lab_pin.sym} 500 -200 0 1 {name=l13 lab=vss}
N 420 -170 500 -170 {lab=vss}
C {devices/lab_pin.sym} 500 -170 0 1 {name=l14 lab=vss}
T {inverter
clkb -> clki} 640 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=MP3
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
N 680 -300 640 -300 {lab=clkb}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l15 lab=clkb}
N 720 -300 800 -300 {lab=vdd}
C {devices/lab_pin.sym} 800 -300 0 1 {name=l16 lab=vdd}
N 720 -330 800 -330 {lab=vdd}
C {devices/lab_pin.sym} 800 -330 0 1 {name=l17 lab=vdd}
N 720 -270 800 -270 {lab=clki}
C {devices/lab_pin.sym} 800 -270 0 1 {name=l18 lab=clki}
N 720 -270 720 -230 {lab=clki}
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
N 680 -200 640 -200 {lab=clkb}
C {devices/lab_pin.sym} 640 -200 0 0 {name=l19 lab=clkb}
N 720 -200 800 -200 {lab=vss}
C {devices/lab_pin.sym} 800 -200 0 1 {name=l20 lab=vss}
N 720 -170 800 -170 {lab=vss}
C {devices/lab_pin.sym} 800 -170 0 1 {name=l21 lab=vss}
T {clocked inverter
d -> m
on while clkb is high} 940 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -400 0 0 {name=MP4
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
N 980 -400 940 -400 {lab=clki}
C {devices/lab_pin.sym} 940 -400 0 0 {name=l22 lab=clki}
N 1020 -400 1100 -400 {lab=vdd}
C {devices/lab_pin.sym} 1100 -400 0 1 {name=l23 lab=vdd}
N 1020 -430 1100 -430 {lab=vdd}
C {devices/lab_pin.sym} 1100 -430 0 1 {name=l24 lab=vdd}
N 1020 -370 1100 -370 {lab=x1}
C {devices/lab_pin.sym} 1100 -370 0 1 {name=l25 lab=x1}
N 1020 -370 1020 -330 {lab=x1}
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
N 980 -300 940 -300 {lab=d}
C {devices/lab_pin.sym} 940 -300 0 0 {name=l26 lab=d}
N 1020 -300 1100 -300 {lab=vdd}
C {devices/lab_pin.sym} 1100 -300 0 1 {name=l27 lab=vdd}
N 1020 -270 1100 -270 {lab=m}
C {devices/lab_pin.sym} 1100 -270 0 1 {name=l28 lab=m}
N 1020 -270 1020 -230 {lab=m}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -200 0 0 {name=MN4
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
N 980 -200 940 -200 {lab=d}
C {devices/lab_pin.sym} 940 -200 0 0 {name=l29 lab=d}
N 1020 -200 1100 -200 {lab=vss}
C {devices/lab_pin.sym} 1100 -200 0 1 {name=l30 lab=vss}
N 1020 -170 1100 -170 {lab=x2}
C {devices/lab_pin.sym} 1100 -170 0 1 {name=l31 lab=x2}
N 1020 -170 1020 -130 {lab=x2}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=MN5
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
N 980 -100 940 -100 {lab=clkb}
C {devices/lab_pin.sym} 940 -100 0 0 {name=l32 lab=clkb}
N 1020 -100 1100 -100 {lab=vss}
C {devices/lab_pin.sym} 1100 -100 0 1 {name=l33 lab=vss}
N 1020 -70 1100 -70 {lab=vss}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l34 lab=vss}
T {NOR
m, rst -> mb} 1240 -540 0 0 0.25 0.25 {}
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
N 1280 -400 1240 -400 {lab=rst}
C {devices/lab_pin.sym} 1240 -400 0 0 {name=l35 lab=rst}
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
N 1280 -300 1240 -300 {lab=m}
C {devices/lab_pin.sym} 1240 -300 0 0 {name=l39 lab=m}
N 1320 -300 1400 -300 {lab=vdd}
C {devices/lab_pin.sym} 1400 -300 0 1 {name=l40 lab=vdd}
N 1320 -270 1400 -270 {lab=mb}
C {devices/lab_pin.sym} 1400 -270 0 1 {name=l41 lab=mb}
N 1320 -270 1320 -230 {lab=mb}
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
N 1280 -200 1240 -200 {lab=m}
C {devices/lab_pin.sym} 1240 -200 0 0 {name=l42 lab=m}
N 1320 -200 1400 -200 {lab=vss}
C {devices/lab_pin.sym} 1400 -200 0 1 {name=l43 lab=vss}
N 1320 -170 1400 -170 {lab=vss}
C {devices/lab_pin.sym} 1400 -170 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1580 -200 0 0 {name=MN7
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
N 1560 -200 1520 -200 {lab=rst}
C {devices/lab_pin.sym} 1520 -200 0 0 {name=l45 lab=rst}
N 1600 -200 1680 -200 {lab=vss}
C {devices/lab_pin.sym} 1680 -200 0 1 {name=l46 lab=vss}
N 1600 -230 1680 -230 {lab=mb}
C {devices/lab_pin.sym} 1680 -230 0 1 {name=l47 lab=mb}
N 1600 -170 1680 -170 {lab=vss}
C {devices/lab_pin.sym} 1680 -170 0 1 {name=l48 lab=vss}
T {clocked inverter
mb -> m
on while clki is high} 1820 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -400 0 0 {name=MP8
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
N 1860 -400 1820 -400 {lab=clkb}
C {devices/lab_pin.sym} 1820 -400 0 0 {name=l49 lab=clkb}
N 1900 -400 1980 -400 {lab=vdd}
C {devices/lab_pin.sym} 1980 -400 0 1 {name=l50 lab=vdd}
N 1900 -430 1980 -430 {lab=vdd}
C {devices/lab_pin.sym} 1980 -430 0 1 {name=l51 lab=vdd}
N 1900 -370 1980 -370 {lab=x4}
C {devices/lab_pin.sym} 1980 -370 0 1 {name=l52 lab=x4}
N 1900 -370 1900 -330 {lab=x4}
C {sky130_fd_pr/pfet_01v8.sym} 1880 -300 0 0 {name=MP9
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
N 1860 -300 1820 -300 {lab=mb}
C {devices/lab_pin.sym} 1820 -300 0 0 {name=l53 lab=mb}
N 1900 -300 1980 -300 {lab=vdd}
C {devices/lab_pin.sym} 1980 -300 0 1 {name=l54 lab=vdd}
N 1900 -270 1980 -270 {lab=m}
C {devices/lab_pin.sym} 1980 -270 0 1 {name=l55 lab=m}
N 1900 -270 1900 -230 {lab=m}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -200 0 0 {name=MN8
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
N 1860 -200 1820 -200 {lab=mb}
C {devices/lab_pin.sym} 1820 -200 0 0 {name=l56 lab=mb}
N 1900 -200 1980 -200 {lab=vss}
C {devices/lab_pin.sym} 1980 -200 0 1 {name=l57 lab=vss}
N 1900 -170 1980 -170 {lab=x5}
C {devices/lab_pin.sym} 1980 -170 0 1 {name=l58 lab=x5}
N 1900 -170 1900 -130 {lab=x5}
C {sky130_fd_pr/nfet_01v8.sym} 1880 -100 0 0 {name=MN9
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
N 1860 -100 1820 -100 {lab=clki}
C {devices/lab_pin.sym} 1820 -100 0 0 {name=l59 lab=clki}
N 1900 -100 1980 -100 {lab=vss}
C {devices/lab_pin.sym} 1980 -100 0 1 {name=l60 lab=vss}
N 1900 -70 1980 -70 {lab=vss}
C {devices/lab_pin.sym} 1980 -70 0 1 {name=l61 lab=vss}
T {clocked inverter
m -> s
on while clki is high} 2120 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -400 0 0 {name=MP10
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
N 2160 -400 2120 -400 {lab=clkb}
C {devices/lab_pin.sym} 2120 -400 0 0 {name=l62 lab=clkb}
N 2200 -400 2280 -400 {lab=vdd}
C {devices/lab_pin.sym} 2280 -400 0 1 {name=l63 lab=vdd}
N 2200 -430 2280 -430 {lab=vdd}
C {devices/lab_pin.sym} 2280 -430 0 1 {name=l64 lab=vdd}
N 2200 -370 2280 -370 {lab=x6}
C {devices/lab_pin.sym} 2280 -370 0 1 {name=l65 lab=x6}
N 2200 -370 2200 -330 {lab=x6}
C {sky130_fd_pr/pfet_01v8.sym} 2180 -300 0 0 {name=MP11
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
N 2160 -300 2120 -300 {lab=m}
C {devices/lab_pin.sym} 2120 -300 0 0 {name=l66 lab=m}
N 2200 -300 2280 -300 {lab=vdd}
C {devices/lab_pin.sym} 2280 -300 0 1 {name=l67 lab=vdd}
N 2200 -270 2280 -270 {lab=s}
C {devices/lab_pin.sym} 2280 -270 0 1 {name=l68 lab=s}
N 2200 -270 2200 -230 {lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -200 0 0 {name=MN10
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
N 2160 -200 2120 -200 {lab=m}
C {devices/lab_pin.sym} 2120 -200 0 0 {name=l69 lab=m}
N 2200 -200 2280 -200 {lab=vss}
C {devices/lab_pin.sym} 2280 -200 0 1 {name=l70 lab=vss}
N 2200 -170 2280 -170 {lab=x7}
C {devices/lab_pin.sym} 2280 -170 0 1 {name=l71 lab=x7}
N 2200 -170 2200 -130 {lab=x7}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -100 0 0 {name=MN11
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
N 2160 -100 2120 -100 {lab=clki}
C {devices/lab_pin.sym} 2120 -100 0 0 {name=l72 lab=clki}
N 2200 -100 2280 -100 {lab=vss}
C {devices/lab_pin.sym} 2280 -100 0 1 {name=l73 lab=vss}
N 2200 -70 2280 -70 {lab=vss}
C {devices/lab_pin.sym} 2280 -70 0 1 {name=l74 lab=vss}
T {NAND
s, rst_n -> qb} 2420 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -300 0 0 {name=MP12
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
N 2460 -300 2420 -300 {lab=s}
C {devices/lab_pin.sym} 2420 -300 0 0 {name=l75 lab=s}
N 2500 -300 2580 -300 {lab=vdd}
C {devices/lab_pin.sym} 2580 -300 0 1 {name=l76 lab=vdd}
N 2500 -330 2580 -330 {lab=vdd}
C {devices/lab_pin.sym} 2580 -330 0 1 {name=l77 lab=vdd}
N 2500 -270 2580 -270 {lab=qb}
C {devices/lab_pin.sym} 2580 -270 0 1 {name=l78 lab=qb}
C {sky130_fd_pr/pfet_01v8.sym} 2760 -300 0 0 {name=MP13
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
N 2740 -300 2700 -300 {lab=rst_n}
C {devices/lab_pin.sym} 2700 -300 0 0 {name=l79 lab=rst_n}
N 2780 -300 2860 -300 {lab=vdd}
C {devices/lab_pin.sym} 2860 -300 0 1 {name=l80 lab=vdd}
N 2780 -330 2860 -330 {lab=vdd}
C {devices/lab_pin.sym} 2860 -330 0 1 {name=l81 lab=vdd}
N 2780 -270 2860 -270 {lab=qb}
C {devices/lab_pin.sym} 2860 -270 0 1 {name=l82 lab=qb}
N 2500 -270 2500 -230 {lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -200 0 0 {name=MN12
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
N 2460 -200 2420 -200 {lab=s}
C {devices/lab_pin.sym} 2420 -200 0 0 {name=l83 lab=s}
N 2500 -200 2580 -200 {lab=vss}
C {devices/lab_pin.sym} 2580 -200 0 1 {name=l84 lab=vss}
N 2500 -170 2580 -170 {lab=x8}
C {devices/lab_pin.sym} 2580 -170 0 1 {name=l85 lab=x8}
N 2500 -170 2500 -130 {lab=x8}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -100 0 0 {name=MN13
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
N 2460 -100 2420 -100 {lab=rst_n}
C {devices/lab_pin.sym} 2420 -100 0 0 {name=l86 lab=rst_n}
N 2500 -100 2580 -100 {lab=vss}
C {devices/lab_pin.sym} 2580 -100 0 1 {name=l87 lab=vss}
N 2500 -70 2580 -70 {lab=vss}
C {devices/lab_pin.sym} 2580 -70 0 1 {name=l88 lab=vss}
T {clocked inverter
qb -> s
on while clkb is high} 3000 -570 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -400 0 0 {name=MP14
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
N 3040 -400 3000 -400 {lab=clki}
C {devices/lab_pin.sym} 3000 -400 0 0 {name=l89 lab=clki}
N 3080 -400 3160 -400 {lab=vdd}
C {devices/lab_pin.sym} 3160 -400 0 1 {name=l90 lab=vdd}
N 3080 -430 3160 -430 {lab=vdd}
C {devices/lab_pin.sym} 3160 -430 0 1 {name=l91 lab=vdd}
N 3080 -370 3160 -370 {lab=x9}
C {devices/lab_pin.sym} 3160 -370 0 1 {name=l92 lab=x9}
N 3080 -370 3080 -330 {lab=x9}
C {sky130_fd_pr/pfet_01v8.sym} 3060 -300 0 0 {name=MP15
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
N 3040 -300 3000 -300 {lab=qb}
C {devices/lab_pin.sym} 3000 -300 0 0 {name=l93 lab=qb}
N 3080 -300 3160 -300 {lab=vdd}
C {devices/lab_pin.sym} 3160 -300 0 1 {name=l94 lab=vdd}
N 3080 -270 3160 -270 {lab=s}
C {devices/lab_pin.sym} 3160 -270 0 1 {name=l95 lab=s}
N 3080 -270 3080 -230 {lab=s}
C {sky130_fd_pr/nfet_01v8.sym} 3060 -200 0 0 {name=MN14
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
N 3040 -200 3000 -200 {lab=qb}
C {devices/lab_pin.sym} 3000 -200 0 0 {name=l96 lab=qb}
N 3080 -200 3160 -200 {lab=vss}
C {devices/lab_pin.sym} 3160 -200 0 1 {name=l97 lab=vss}
N 3080 -170 3160 -170 {lab=x10}
C {devices/lab_pin.sym} 3160 -170 0 1 {name=l98 lab=x10}
N 3080 -170 3080 -130 {lab=x10}
C {sky130_fd_pr/nfet_01v8.sym} 3060 -100 0 0 {name=MN15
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
N 3040 -100 3000 -100 {lab=clkb}
C {devices/lab_pin.sym} 3000 -100 0 0 {name=l99 lab=clkb}
N 3080 -100 3160 -100 {lab=vss}
C {devices/lab_pin.sym} 3160 -100 0 1 {name=l100 lab=vss}
N 3080 -70 3160 -70 {lab=vss}
C {devices/lab_pin.sym} 3160 -70 0 1 {name=l101 lab=vss}
T {inverter
qb -> q} 3300 -540 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -300 0 0 {name=MP16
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
N 3340 -300 3300 -300 {lab=qb}
C {devices/lab_pin.sym} 3300 -300 0 0 {name=l102 lab=qb}
N 3380 -300 3460 -300 {lab=vdd}
C {devices/lab_pin.sym} 3460 -300 0 1 {name=l103 lab=vdd}
N 3380 -330 3460 -330 {lab=vdd}
C {devices/lab_pin.sym} 3460 -330 0 1 {name=l104 lab=vdd}
N 3380 -270 3460 -270 {lab=q}
C {devices/lab_pin.sym} 3460 -270 0 1 {name=l105 lab=q}
N 3380 -270 3380 -230 {lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 3360 -200 0 0 {name=MN16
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
N 3340 -200 3300 -200 {lab=qb}
C {devices/lab_pin.sym} 3300 -200 0 0 {name=l106 lab=qb}
N 3380 -200 3460 -200 {lab=vss}
C {devices/lab_pin.sym} 3460 -200 0 1 {name=l107 lab=vss}
N 3380 -170 3460 -170 {lab=vss}
C {devices/lab_pin.sym} 3460 -170 0 1 {name=l108 lab=vss}
