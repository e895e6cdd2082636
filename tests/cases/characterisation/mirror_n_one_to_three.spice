* ceral_mirror_n with six output fingers, a 1:3 mirror
.subckt ceral_mirror_n ref out s body
XM0 out ref s body sky130_fd_pr__nfet_01v8 W=2.000 L=1.000
XM1 out ref s body sky130_fd_pr__nfet_01v8 W=2.000 L=1.000
XM2 out ref s body sky130_fd_pr__nfet_01v8 W=2.000 L=1.000
XM3 out ref s body sky130_fd_pr__nfet_01v8 W=2.000 L=1.000
XM4 ref ref s body sky130_fd_pr__nfet_01v8 W=2.000 L=1.000
XM5 ref ref s body sky130_fd_pr__nfet_01v8 W=2.000 L=1.000
XM6 out ref s body sky130_fd_pr__nfet_01v8 W=2.000 L=1.000
XM7 out ref s body sky130_fd_pr__nfet_01v8 W=2.000 L=1.000
XD0 s s s body sky130_fd_pr__nfet_01v8 W=2.000 L=1.000
XD1 s s s body sky130_fd_pr__nfet_01v8 W=2.000 L=1.000
XD2 s s s body sky130_fd_pr__nfet_01v8 W=2.000 L=1.000
XD3 s s s body sky130_fd_pr__nfet_01v8 W=2.000 L=1.000
.ends ceral_mirror_n
