* ceral_pair_n with three fingers on d1, a skewed pair
.subckt ceral_pair_n d1 d2 g1 g2 s body
XM0 d1 g1 s body sky130_fd_pr__nfet_01v8 W=2.000 L=0.500
XM1 d1 g1 s body sky130_fd_pr__nfet_01v8 W=2.000 L=0.500
XM2 d2 g2 s body sky130_fd_pr__nfet_01v8 W=2.000 L=0.500
XM3 d2 g2 s body sky130_fd_pr__nfet_01v8 W=2.000 L=0.500
XM4 d2 g2 s body sky130_fd_pr__nfet_01v8 W=2.000 L=0.500
XM5 d2 g2 s body sky130_fd_pr__nfet_01v8 W=2.000 L=0.500
XM6 d1 g1 s body sky130_fd_pr__nfet_01v8 W=2.000 L=0.500
XD0 s s s body sky130_fd_pr__nfet_01v8 W=2.000 L=0.500
XD1 s s s body sky130_fd_pr__nfet_01v8 W=2.000 L=0.500
XD2 s s s body sky130_fd_pr__nfet_01v8 W=2.000 L=0.500
XD3 s s s body sky130_fd_pr__nfet_01v8 W=2.000 L=0.500
.ends ceral_pair_n
