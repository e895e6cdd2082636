* Headroom of the folded-cascode buffer as a follower

* Feed the buffer as the dc bench does, at the input's common mode
Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 100n
Vin vin 0 0.9
Xbuf vdd vss ibias vin out out vbuf_fc

.control
op

* Print the inner nodes
let node_tail = v(xbuf.tail)
let node_fx = v(xbuf.fx)
let node_fy = v(xbuf.fy)
let node_x = v(xbuf.x)
let node_y = v(xbuf.y)
let node_cx = v(xbuf.cx)
let node_cy = v(xbuf.cy)
let node_vp = v(xbuf.vp)
let node_vpc = v(xbuf.vpc)
let node_vnc = v(xbuf.vnc)
echo node_tail = $&node_tail
echo node_fx = $&node_fx
echo node_fy = $&node_fy
echo node_x = $&node_x
echo node_y = $&node_y
echo node_cx = $&node_cx
echo node_cy = $&node_cy
echo node_vp = $&node_vp
echo node_vpc = $&node_vpc
echo node_vnc = $&node_vnc

* Print one finger of each signal-path device, then of each bias device
* show reads the schematic's bus names, which an @ expression can't hold, so this deck runs
* only with --schematic and its tables are read from the run's log.
show m.xbuf.xma[0].msky130_fd_pr__nfet_01v8 m.xbuf.xmb[0].msky130_fd_pr__nfet_01v8 m.xbuf.xmtail[0].msky130_fd_pr__nfet_01v8 m.xbuf.xmmx[0].msky130_fd_pr__nfet_01v8 m.xbuf.xmmy[0].msky130_fd_pr__nfet_01v8 m.xbuf.xmcx[0].msky130_fd_pr__nfet_01v8 m.xbuf.xmcy[0].msky130_fd_pr__nfet_01v8 m.xbuf.xmsink[0].msky130_fd_pr__nfet_01v8 : vds vdsat vgs id
show m.xbuf.xmfx[0].msky130_fd_pr__pfet_01v8 m.xbuf.xmfy[0].msky130_fd_pr__pfet_01v8 m.xbuf.xmkx[0].msky130_fd_pr__pfet_01v8 m.xbuf.xmky[0].msky130_fd_pr__pfet_01v8 m.xbuf.xmout[0].msky130_fd_pr__pfet_01v8 : vds vdsat vgs id
show m.xbuf.xmref[0].msky130_fd_pr__nfet_01v8 m.xbuf.xmbp[0].msky130_fd_pr__nfet_01v8 m.xbuf.xmbq[0].msky130_fd_pr__nfet_01v8 m.xbuf.xmvn1.msky130_fd_pr__nfet_01v8 m.xbuf.xmvn2.msky130_fd_pr__nfet_01v8 : vds vdsat vgs id
show m.xbuf.xmp[0].msky130_fd_pr__pfet_01v8 m.xbuf.xmpn[0].msky130_fd_pr__pfet_01v8 m.xbuf.xmvp[0].msky130_fd_pr__pfet_01v8 : vds vdsat vgs id
.endc
.end
