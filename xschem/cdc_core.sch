v {xschem version=3.4.7 file_version=1.2
* Ceral converter core
}
G {}
K {}
V {}
S {}
F {}
E {}
T {Converter core: split arrays X and Y, comparator, reset, s2 and precharge switches, bit drivers} -40 -880 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -770 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -740 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -200 -710 0 0 {name=p4 lab=vcm}
C {devices/iopin.sym} -200 -680 0 0 {name=p5 lab=cxp}
C {devices/iopin.sym} -200 -650 0 0 {name=p6 lab=cxn}
C {devices/ipin.sym} -200 -620 0 0 {name=p7 lab=s1}
C {devices/ipin.sym} -200 -590 0 0 {name=p8 lab=s2}
C {devices/ipin.sym} -200 -560 0 0 {name=p9 lab=b9}
C {devices/ipin.sym} -200 -530 0 0 {name=p10 lab=b8}
C {devices/ipin.sym} -200 -500 0 0 {name=p11 lab=b7}
C {devices/ipin.sym} -200 -470 0 0 {name=p12 lab=b6}
C {devices/ipin.sym} -200 -440 0 0 {name=p13 lab=b5}
C {devices/ipin.sym} -200 -410 0 0 {name=p14 lab=b4}
C {devices/ipin.sym} -200 -380 0 0 {name=p15 lab=b3}
C {devices/ipin.sym} -200 -350 0 0 {name=p16 lab=b2}
C {devices/ipin.sym} -200 -320 0 0 {name=p17 lab=b1}
C {devices/ipin.sym} -200 -290 0 0 {name=p18 lab=b0}
C {devices/ipin.sym} -200 -260 0 0 {name=p19 lab=clk}
C {devices/opin.sym} -200 -230 0 0 {name=p20 lab=outp}
C {devices/opin.sym} -200 -200 0 0 {name=p21 lab=outn}
T {arrays X and Y} 60 -880 0 0 0.3 0.3 {}
C {cdac.sym} 200 -700 0 0 {name=xx}
C {devices/lab_pin.sym} 120 -790 0 0 {name=l1 lab=topx}
C {devices/lab_pin.sym} 120 -770 0 0 {name=l2 lab=midx}
C {devices/lab_pin.sym} 280 -790 0 1 {name=l3 lab=bx9}
C {devices/lab_pin.sym} 280 -770 0 1 {name=l4 lab=bx8}
C {devices/lab_pin.sym} 280 -750 0 1 {name=l5 lab=bx7}
C {devices/lab_pin.sym} 280 -730 0 1 {name=l6 lab=bx6}
C {devices/lab_pin.sym} 280 -710 0 1 {name=l7 lab=bx5}
C {devices/lab_pin.sym} 280 -690 0 1 {name=l8 lab=bx4}
C {devices/lab_pin.sym} 280 -670 0 1 {name=l9 lab=bx3}
C {devices/lab_pin.sym} 280 -650 0 1 {name=l10 lab=bx2}
C {devices/lab_pin.sym} 280 -630 0 1 {name=l11 lab=bx1}
C {devices/lab_pin.sym} 280 -610 0 1 {name=l12 lab=bx0}
C {devices/lab_pin.sym} 120 -750 0 0 {name=l13 lab=vss}
C {cdac.sym} 200 -400 0 0 {name=xy}
C {devices/lab_pin.sym} 120 -490 0 0 {name=l14 lab=topy}
C {devices/lab_pin.sym} 120 -470 0 0 {name=l15 lab=midy}
C {devices/lab_pin.sym} 280 -490 0 1 {name=l16 lab=by9}
C {devices/lab_pin.sym} 280 -470 0 1 {name=l17 lab=by8}
C {devices/lab_pin.sym} 280 -450 0 1 {name=l18 lab=by7}
C {devices/lab_pin.sym} 280 -430 0 1 {name=l19 lab=by6}
C {devices/lab_pin.sym} 280 -410 0 1 {name=l20 lab=by5}
C {devices/lab_pin.sym} 280 -390 0 1 {name=l21 lab=by4}
C {devices/lab_pin.sym} 280 -370 0 1 {name=l22 lab=by3}
C {devices/lab_pin.sym} 280 -350 0 1 {name=l23 lab=by2}
C {devices/lab_pin.sym} 280 -330 0 1 {name=l24 lab=by1}
C {devices/lab_pin.sym} 280 -310 0 1 {name=l25 lab=by0}
C {devices/lab_pin.sym} 120 -450 0 0 {name=l26 lab=vss}
T {comparator, inp on topx} 460 -880 0 0 0.3 0.3 {}
C {comparator.sym} 600 -700 0 0 {name=xc}
C {devices/lab_pin.sym} 520 -740 0 0 {name=l27 lab=topx}
C {devices/lab_pin.sym} 520 -720 0 0 {name=l28 lab=topy}
C {devices/lab_pin.sym} 520 -700 0 0 {name=l29 lab=clk}
C {devices/lab_pin.sym} 680 -740 0 1 {name=l30 lab=outp}
C {devices/lab_pin.sym} 680 -720 0 1 {name=l31 lab=outn}
C {devices/lab_pin.sym} 520 -680 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 520 -660 0 0 {name=l33 lab=vss}
T {switches of each side: reset to vcm, on Y with standard pfets, s2 to the sensor pin, precharge of the pin} 860 -880 0 0 0.3 0.3 {}
C {ceral_tgate_lvt.sym} 1000 -780 0 0 {name=xrx}
C {devices/lab_pin.sym} 920 -800 0 0 {name=l34 lab=topx}
C {devices/lab_pin.sym} 1080 -800 0 1 {name=l35 lab=vcm}
C {devices/lab_pin.sym} 920 -780 0 0 {name=l36 lab=s1}
C {devices/lab_pin.sym} 1080 -780 0 1 {name=l37 lab=s1bx}
C {devices/lab_pin.sym} 920 -760 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1080 -760 0 1 {name=l39 lab=vss}
C {ceral_tgate_lvt.sym} 1000 -660 0 0 {name=xsx}
C {devices/lab_pin.sym} 920 -680 0 0 {name=l40 lab=cxp}
C {devices/lab_pin.sym} 1080 -680 0 1 {name=l41 lab=topx}
C {devices/lab_pin.sym} 920 -660 0 0 {name=l42 lab=s2}
C {devices/lab_pin.sym} 1080 -660 0 1 {name=l43 lab=s2bx}
C {devices/lab_pin.sym} 920 -640 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1080 -640 0 1 {name=l45 lab=vss}
C {ceral_tgate.sym} 1000 -540 0 0 {name=xpx}
C {devices/lab_pin.sym} 920 -560 0 0 {name=l46 lab=cxp}
C {devices/lab_pin.sym} 1080 -560 0 1 {name=l47 lab=vref}
C {devices/lab_pin.sym} 920 -540 0 0 {name=l48 lab=s1}
C {devices/lab_pin.sym} 1080 -540 0 1 {name=l49 lab=s1bx}
C {devices/lab_pin.sym} 920 -520 0 0 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1080 -520 0 1 {name=l51 lab=vss}
C {ceral_inverter.sym} 1300 -780 0 0 {name=xi1x}
C {devices/lab_pin.sym} 1220 -790 0 0 {name=l52 lab=s1}
C {devices/lab_pin.sym} 1380 -790 0 1 {name=l53 lab=s1bx}
C {devices/lab_pin.sym} 1220 -770 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1380 -770 0 1 {name=l55 lab=vss}
C {ceral_inverter.sym} 1300 -660 0 0 {name=xi2x}
C {devices/lab_pin.sym} 1220 -670 0 0 {name=l56 lab=s2}
C {devices/lab_pin.sym} 1380 -670 0 1 {name=l57 lab=s2bx}
C {devices/lab_pin.sym} 1220 -650 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1380 -650 0 1 {name=l59 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -420 0 0 {name=MRNY[3:0]
W=1
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
N 980 -450 1020 -450 {lab=topy}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=lr1 lab=topy}
N 980 -390 1020 -390 {lab=vcm}
C {devices/lab_pin.sym} 1020 -390 0 1 {name=lr2 lab=vcm}
N 980 -420 1020 -420 {lab=vss}
C {devices/lab_pin.sym} 1020 -420 0 1 {name=lr3 lab=vss}
N 940 -420 900 -420 {lab=s1}
C {devices/lab_pin.sym} 900 -420 0 0 {name=lr4 lab=s1}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -420 0 0 {name=MRPY[3:0]
W=1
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
N 1160 -450 1200 -450 {lab=topy}
C {devices/lab_pin.sym} 1200 -450 0 1 {name=lr5 lab=topy}
N 1160 -390 1200 -390 {lab=vcm}
C {devices/lab_pin.sym} 1200 -390 0 1 {name=lr6 lab=vcm}
N 1160 -420 1200 -420 {lab=vdd}
C {devices/lab_pin.sym} 1200 -420 0 1 {name=lr7 lab=vdd}
N 1120 -420 1080 -420 {lab=s1by}
C {devices/lab_pin.sym} 1080 -420 0 0 {name=lr8 lab=s1by}
C {ceral_tgate_lvt.sym} 1000 -300 0 0 {name=xsy}
C {devices/lab_pin.sym} 920 -320 0 0 {name=l66 lab=cxn}
C {devices/lab_pin.sym} 1080 -320 0 1 {name=l67 lab=topy}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l68 lab=s2}
C {devices/lab_pin.sym} 1080 -300 0 1 {name=l69 lab=s2by}
C {devices/lab_pin.sym} 920 -280 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1080 -280 0 1 {name=l71 lab=vss}
C {ceral_tgate.sym} 1000 -180 0 0 {name=xpy}
C {devices/lab_pin.sym} 920 -200 0 0 {name=l72 lab=cxn}
C {devices/lab_pin.sym} 1080 -200 0 1 {name=l73 lab=vss}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l74 lab=s1}
C {devices/lab_pin.sym} 1080 -180 0 1 {name=l75 lab=s1by}
C {devices/lab_pin.sym} 920 -160 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 1080 -160 0 1 {name=l77 lab=vss}
C {ceral_inverter.sym} 1300 -420 0 0 {name=xi1y}
C {devices/lab_pin.sym} 1220 -430 0 0 {name=l78 lab=s1}
C {devices/lab_pin.sym} 1380 -430 0 1 {name=l79 lab=s1by}
C {devices/lab_pin.sym} 1220 -410 0 0 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 1380 -410 0 1 {name=l81 lab=vss}
C {ceral_inverter.sym} 1300 -300 0 0 {name=xi2y}
C {devices/lab_pin.sym} 1220 -310 0 0 {name=l82 lab=s2}
C {devices/lab_pin.sym} 1380 -310 0 1 {name=l83 lab=s2by}
C {devices/lab_pin.sym} 1220 -290 0 0 {name=l84 lab=vdd}
C {devices/lab_pin.sym} 1380 -290 0 1 {name=l85 lab=vss}
T {bit drivers: X from b, Y from bn = not b, both from vref, the upper ones sized with their groups} 60 -180 0 0 0.3 0.3 {}
C {ceral_inverter.sym} 200 -80 0 0 {name=xb[9:0]}
C {devices/lab_pin.sym} 120 -90 0 0 {name=l86 lab=b9,b8,b7,b6,b5,b4,b3,b2,b1,b0}
C {devices/lab_pin.sym} 280 -90 0 1 {name=l87 lab=bn9,bn8,bn7,bn6,bn5,bn4,bn3,bn2,bn1,bn0}
C {devices/lab_pin.sym} 120 -70 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 280 -70 0 1 {name=l89 lab=vss}
C {ceral_driver16.sym} 500 -80 0 0 {name=xdx[9]}
C {devices/lab_pin.sym} 420 -90 0 0 {name=l90 lab=b9}
C {devices/lab_pin.sym} 580 -90 0 1 {name=l91 lab=bx9}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l92 lab=vref}
C {devices/lab_pin.sym} 580 -70 0 1 {name=l93 lab=vss}
C {ceral_driver8.sym} 500 0 0 0 {name=xdx[8]}
C {devices/lab_pin.sym} 420 -10 0 0 {name=l94 lab=b8}
C {devices/lab_pin.sym} 580 -10 0 1 {name=l95 lab=bx8}
C {devices/lab_pin.sym} 420 10 0 0 {name=l96 lab=vref}
C {devices/lab_pin.sym} 580 10 0 1 {name=l97 lab=vss}
C {ceral_driver4.sym} 500 80 0 0 {name=xdx[7]}
C {devices/lab_pin.sym} 420 70 0 0 {name=l98 lab=b7}
C {devices/lab_pin.sym} 580 70 0 1 {name=l99 lab=bx7}
C {devices/lab_pin.sym} 420 90 0 0 {name=l100 lab=vref}
C {devices/lab_pin.sym} 580 90 0 1 {name=l101 lab=vss}
C {ceral_driver2.sym} 500 160 0 0 {name=xdx[6]}
C {devices/lab_pin.sym} 420 150 0 0 {name=l102 lab=b6}
C {devices/lab_pin.sym} 580 150 0 1 {name=l103 lab=bx6}
C {devices/lab_pin.sym} 420 170 0 0 {name=l104 lab=vref}
C {devices/lab_pin.sym} 580 170 0 1 {name=l105 lab=vss}
C {ceral_inverter.sym} 500 240 0 0 {name=xdx[5:0]}
C {devices/lab_pin.sym} 420 230 0 0 {name=l106 lab=b5,b4,b3,b2,b1,b0}
C {devices/lab_pin.sym} 580 230 0 1 {name=l107 lab=bx5,bx4,bx3,bx2,bx1,bx0}
C {devices/lab_pin.sym} 420 250 0 0 {name=l108 lab=vref}
C {devices/lab_pin.sym} 580 250 0 1 {name=l109 lab=vss}
C {ceral_driver16.sym} 800 -80 0 0 {name=xdy[9]}
C {devices/lab_pin.sym} 720 -90 0 0 {name=l110 lab=bn9}
C {devices/lab_pin.sym} 880 -90 0 1 {name=l111 lab=by9}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l112 lab=vref}
C {devices/lab_pin.sym} 880 -70 0 1 {name=l113 lab=vss}
C {ceral_driver8.sym} 800 0 0 0 {name=xdy[8]}
C {devices/lab_pin.sym} 720 -10 0 0 {name=l114 lab=bn8}
C {devices/lab_pin.sym} 880 -10 0 1 {name=l115 lab=by8}
C {devices/lab_pin.sym} 720 10 0 0 {name=l116 lab=vref}
C {devices/lab_pin.sym} 880 10 0 1 {name=l117 lab=vss}
C {ceral_driver4.sym} 800 80 0 0 {name=xdy[7]}
C {devices/lab_pin.sym} 720 70 0 0 {name=l118 lab=bn7}
C {devices/lab_pin.sym} 880 70 0 1 {name=l119 lab=by7}
C {devices/lab_pin.sym} 720 90 0 0 {name=l120 lab=vref}
C {devices/lab_pin.sym} 880 90 0 1 {name=l121 lab=vss}
C {ceral_driver2.sym} 800 160 0 0 {name=xdy[6]}
C {devices/lab_pin.sym} 720 150 0 0 {name=l122 lab=bn6}
C {devices/lab_pin.sym} 880 150 0 1 {name=l123 lab=by6}
C {devices/lab_pin.sym} 720 170 0 0 {name=l124 lab=vref}
C {devices/lab_pin.sym} 880 170 0 1 {name=l125 lab=vss}
C {ceral_inverter.sym} 800 240 0 0 {name=xdy[5:0]}
C {devices/lab_pin.sym} 720 230 0 0 {name=l126 lab=bn5,bn4,bn3,bn2,bn1,bn0}
C {devices/lab_pin.sym} 880 230 0 1 {name=l127 lab=by5,by4,by3,by2,by1,by0}
C {devices/lab_pin.sym} 720 250 0 0 {name=l128 lab=vref}
C {devices/lab_pin.sym} 880 250 0 1 {name=l129 lab=vss}
