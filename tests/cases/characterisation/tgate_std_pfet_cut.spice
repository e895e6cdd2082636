* ceral_tgate with three pfet fingers, a weak pfet
.subckt ceral_tgate a b en enb vdd vss
XN0 a en b vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.500
XN1 a en b vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.500
XN2 a en b vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.500
XN3 a en b vss sky130_fd_pr__nfet_01v8 W=1.000 L=0.500
XP0 a enb b vdd sky130_fd_pr__pfet_01v8 W=1.000 L=0.500
XP1 a enb b vdd sky130_fd_pr__pfet_01v8 W=1.000 L=0.500
XP2 a enb b vdd sky130_fd_pr__pfet_01v8 W=1.000 L=0.500
.ends ceral_tgate
