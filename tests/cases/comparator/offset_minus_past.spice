* comparator with -1.29 mV planted in series with the gates on inp
* Written by tests/cases/comparator/make_cases.py, do not edit
.subckt comparator inp inn clk outp outn vdd vss
*.PININFO inp:I inn:I clk:I outp:O outn:O vdd:B vss:B
xstage inp inn clk p q vss comparator_stage
XMNX[3] x y p vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=1
XMNX[2] x y p vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=1
XMNX[1] x y p vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=1
XMNX[0] x y p vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=1
XMNY[3] y x q vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=1
XMNY[2] y x q vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=1
XMNY[1] y x q vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=1
XMNY[0] y x q vss sky130_fd_pr__nfet_01v8 L=0.5 W=2 nf=1 m=1
XMPX[3] x y vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 m=1
XMPX[2] x y vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 m=1
XMPX[1] x y vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 m=1
XMPX[0] x y vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 m=1
XMPY[3] y x vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 m=1
XMPY[2] y x vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 m=1
XMPY[1] y x vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 m=1
XMPY[0] y x vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 m=1
XMRP p clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 m=1
XMRQ q clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 m=1
XMRX x clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 m=1
XMRY y clk vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 m=1
XMIXP xb x vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 m=1
XMIXN xb x vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 m=1
XMIYP yb y vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 m=1
XMIYN yb y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 m=1
XMLPP2 n1 outn vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 m=1
XMLPP1 outp yb n1 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 m=1
XMLPN1 outp yb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 m=1
XMLPN2 outp outn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 m=1
XMLNP2 n2 outp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 m=1
XMLNP1 outn xb n2 vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 m=1
XMLNN1 outn xb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 m=1
XMLNN2 outn outp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 m=1
.ends

* expanding   symbol:  comparator_stage.sym # of pins=6
.subckt comparator_stage inp inn clk p q vss
Vplant inp ginp -1.29m
*.PININFO inp:I inn:I clk:I p:O q:O vss:B
XMA[15] p ginp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMA[14] p ginp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMA[13] p ginp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMA[12] p ginp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMA[11] p ginp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMA[10] p ginp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMA[9] p ginp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMA[8] p ginp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMA[7] p ginp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMA[6] p ginp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMA[5] p ginp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMA[4] p ginp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMA[3] p ginp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMA[2] p ginp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMA[1] p ginp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMA[0] p ginp tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMB[15] q inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMB[14] q inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMB[13] q inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMB[12] q inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMB[11] q inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMB[10] q inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMB[9] q inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMB[8] q inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMB[7] q inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMB[6] q inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMB[5] q inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMB[4] q inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMB[3] q inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMB[2] q inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMB[1] q inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMB[0] q inn tail vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 m=1
XMT[3] tail clk vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 m=1
XMT[2] tail clk vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 m=1
XMT[1] tail clk vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 m=1
XMT[0] tail clk vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 m=1
.ends

