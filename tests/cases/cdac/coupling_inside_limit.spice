* Split array case coupling_inside_limit, written by tests/cases/cdac_cases.py
* mid-top 0.55 fF planted, on a tt unit of 239.805 fF and a tt LSB of 7.49391 fF
.subckt cdac top mid bot9 bot8 bot7 bot6 bot5 bot4 bot3 bot2 bot1 bot0 vss
XCbot9_0 top bot9 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot9_1 top bot9 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot9_2 top bot9 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot9_3 top bot9 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot9_4 top bot9 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot9_5 top bot9 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot9_6 top bot9 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot9_7 top bot9 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot9_8 top bot9 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot9_9 top bot9 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot9_10 top bot9 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot9_11 top bot9 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot9_12 top bot9 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot9_13 top bot9 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot9_14 top bot9 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot9_15 top bot9 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot8_0 top bot8 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot8_1 top bot8 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot8_2 top bot8 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot8_3 top bot8 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot8_4 top bot8 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot8_5 top bot8 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot8_6 top bot8 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot8_7 top bot8 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot7_0 top bot7 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot7_1 top bot7 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot7_2 top bot7 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot7_3 top bot7 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot6_0 top bot6 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot6_1 top bot6 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot5_0 top bot5 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot4_0 mid bot4 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot4_1 mid bot4 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot4_2 mid bot4 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot4_3 mid bot4 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot4_4 mid bot4 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot4_5 mid bot4 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot4_6 mid bot4 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot4_7 mid bot4 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot4_8 mid bot4 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot4_9 mid bot4 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot4_10 mid bot4 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot4_11 mid bot4 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot4_12 mid bot4 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot4_13 mid bot4 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot4_14 mid bot4 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot4_15 mid bot4 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot3_0 mid bot3 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot3_1 mid bot3 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot3_2 mid bot3 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot3_3 mid bot3 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot3_4 mid bot3 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot3_5 mid bot3 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot3_6 mid bot3 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot3_7 mid bot3 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot2_0 mid bot2 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot2_1 mid bot2 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot2_2 mid bot2 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot2_3 mid bot2 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot1_0 mid bot1 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot1_1 mid bot1 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCbot0_0 mid bot0 sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
XCs mid top sky130_fd_pr__cap_mim_m3_1 W=10.800 L=10.800 MF=1
Cplanted0 mid top 5.5e-16
.ends cdac
