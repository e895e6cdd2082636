* Converter core case reference: the stand-in core as drawn
* Written by tests/cases/core/make_cases.py, do not edit
.subckt ceral_inverter in out vdd vss
XN0 out in vss vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.150
XP0 out in vdd vdd sky130_fd_pr__pfet_01v8 W=1.000 L=0.250
XP1 out in vdd vdd sky130_fd_pr__pfet_01v8 W=1.000 L=0.250
.ends ceral_inverter
.subckt cdc_core vdd vss vref vcm cxp cxn s1 s2 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 clk outp outn
XX topx midx bx9 bx8 bx7 bx6 bx5 bx4 bx3 bx2 bx1 bx0 vss cdac
XY topy midy by9 by8 by7 by6 by5 by4 by3 by2 by1 by0 vss cdac
XC topx topy clk outp outn vdd vss comparator
XRX topx vcm s1 s1b vdd vss ceral_tgate_lvt
XRY topy vcm s1 s1b vdd vss ceral_tgate_lvt
XSX cxp topx s2 s2b vdd vss ceral_tgate_lvt
XSY cxn topy s2 s2b vdd vss ceral_tgate_lvt
XPX cxp vref s1 s1b vdd vss ceral_tgate
XPY cxn vss s1 s1b vdd vss ceral_tgate
XI1 s1 s1b vdd vss ceral_inverter
XI2 s2 s2b vdd vss ceral_inverter
XB0 b0 bn0 vdd vss ceral_inverter
XDX0 b0 bx0 vref vss ceral_inverter
XDY0 bn0 by0 vref vss ceral_inverter
XB1 b1 bn1 vdd vss ceral_inverter
XDX1 b1 bx1 vref vss ceral_inverter
XDY1 bn1 by1 vref vss ceral_inverter
XB2 b2 bn2 vdd vss ceral_inverter
XDX2 b2 bx2 vref vss ceral_inverter
XDY2 bn2 by2 vref vss ceral_inverter
XB3 b3 bn3 vdd vss ceral_inverter
XDX3 b3 bx3 vref vss ceral_inverter
XDY3 bn3 by3 vref vss ceral_inverter
XB4 b4 bn4 vdd vss ceral_inverter
XDX4 b4 bx4 vref vss ceral_inverter
XDY4 bn4 by4 vref vss ceral_inverter
XB5 b5 bn5 vdd vss ceral_inverter
XDX5 b5 bx5 vref vss ceral_inverter
XDY5 bn5 by5 vref vss ceral_inverter
XB6 b6 bn6 vdd vss ceral_inverter
XDX6 b6 bx6 vref vss ceral_inverter
XDY6 bn6 by6 vref vss ceral_inverter
XB7 b7 bn7 vdd vss ceral_inverter
XDX7 b7 bx7 vref vss ceral_inverter
XDY7 bn7 by7 vref vss ceral_inverter
XB8 b8 bn8 vdd vss ceral_inverter
XDX8 b8 bx8 vref vss ceral_inverter
XDY8 bn8 by8 vref vss ceral_inverter
XB9 b9 bn9 vdd vss ceral_inverter
XDX9 b9 bx9 vref vss ceral_inverter
XDY9 bn9 by9 vref vss ceral_inverter
.ends cdc_core
