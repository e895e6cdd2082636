* Array case garbled_truncated, written by tests/cases/array_cases.py
* the subcircuit cut off inside group 4, without .ends
.subckt ceral_cap_array5 top bot0 bot1 bot2 bot3 bot4 bot5 vss
XC0_0 top bot0 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC1_0 top bot1 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC2_0 top bot2 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC2_1 top bot2 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC3_0 top bot3 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC3_1 top bot3 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC3_2 top bot3 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC3_3 top bot3 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC4_0 top bot4 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC4_1 top bot4 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC4_2 top bot4 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
