* Array case group0_heavy, written by tests/cases/array_cases.py
* group 0 3 percent heavy, on a tt unit of 239.805 fF
.subckt ceral_cap_array5 top bot0 bot1 bot2 bot3 bot4 bot5 vss
XC0_0 top bot0 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
Cheavy0 top bot0 7.19415e-15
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
XC4_3 top bot4 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC4_4 top bot4 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC4_5 top bot4 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC4_6 top bot4 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC4_7 top bot4 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC5_0 top bot5 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC5_1 top bot5 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC5_2 top bot5 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC5_3 top bot5 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC5_4 top bot5 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC5_5 top bot5 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC5_6 top bot5 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC5_7 top bot5 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC5_8 top bot5 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC5_9 top bot5 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC5_10 top bot5 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC5_11 top bot5 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC5_12 top bot5 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC5_13 top bot5 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC5_14 top bot5 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XC5_15 top bot5 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
.ends ceral_cap_array5
