* Loop gain of the VCM buffer with the core as its load, by Tian's probe

* Supply two copies, one with s1 high and one with s1 low
Vdd vdd 0 {vdd}
Vss vss 0 0
Vref vref 0 {vdd}
Vin vin 0 0.9
Vhigh high 0 {vdd}

* Load each buffer with a core at rest, its bits, s2 and clock low
Ibias_high vdd ibias_high 100n
Xbuf_high vdd vss ibias_high vin fb_high out_high vbuf
Xcore_high vdd vss vref out_high cxp_high cxn_high high 0 0 0 0 0 0 0 0 0 0 0 0 outp_high outn_high cdc_core
Cpp_high cxp_high vss 1p
Cpn_high cxn_high vss 1p
Cx_high cxp_high cxn_high 6p

Ibias_low vdd ibias_low 100n
Xbuf_low vdd vss ibias_low vin fb_low out_low vbuf
Xcore_low vdd vss vref out_low cxp_low cxn_low 0 0 0 0 0 0 0 0 0 0 0 0 0 outp_low outn_low cdc_core
Cpp_low cxp_low vss 1p
Cpn_low cxn_low vss 1p
Cx_low cxp_low cxn_low 6p

* Break each loop between out and fb
* Vprobe sets v(fb) less v(node), Iprobe injects into the node, and Vsense carries the current
* from the node into the output side. The first AC run injects the voltage and the second the current.
Vprobe_high fb_high node_high dc 0 ac 1
Iprobe_high 0 node_high dc 0 ac 0
Vsense_high node_high out_high 0
Vprobe_low fb_low node_low dc 0 ac 1
Iprobe_low 0 node_low dc 0 ac 0
Vsense_low node_low out_low 0

* Give every node 1 TOhm to ground, so that the operating point exists
* The core's mid nodes reach capacitors only. Without a path, ngspice fell back to a transient
* operating point that had not settled at ss and ff, left 1.3 uA flowing through the probe, and
* bent the loop gain. 1 TOhm is under a thousandth of the smallest conductance on the loop.
.option rshunt=1e12

.control
ac dec 20 0.01 100meg
alter vprobe_high acmag=0
alter vprobe_low acmag=0
alter iprobe_high acmag=1
alter iprobe_low acmag=1
ac dec 20 0.01 100meg

* Combine the voltage and the current loop gains
* Tv = -v(node) / v(fb) and Ti = i(node to out) / i(node to fb), T = (Tv Ti - 1) / (Tv + Ti + 2)
let tv_high = -ac1.v(node_high) / ac1.v(fb_high)
let ti_high = ac2.i(vsense_high) / (-ac2.i(vprobe_high))
let loop_high = (tv_high * ti_high - 1) / (tv_high + ti_high + 2)
let tv_low = -ac1.v(node_low) / ac1.v(fb_low)
let ti_low = ac2.i(vsense_low) / (-ac2.i(vprobe_low))
let loop_low = (tv_low * ti_low - 1) / (tv_low + ti_low + 2)

* Find the gain at 0.1 Hz, the unity-gain frequency and the phase there
let loop_high_db = db(loop_high)
let loop_high_phase = 180 / pi * cph(loop_high)
let loop_low_db = db(loop_low)
let loop_low_phase = 180 / pi * cph(loop_low)
meas ac gain_high find loop_high_db at=0.1
meas ac gain_low find loop_low_db at=0.1
meas ac unity_high when loop_high_db=0
meas ac unity_low when loop_low_db=0
meas ac phase_high find loop_high_phase when loop_high_db=0
meas ac phase_low find loop_low_phase when loop_low_db=0

* Keep the worse of the two loads
let gain_db = min(gain_high, gain_low)
let unity_khz = min(unity_high, unity_low) / 1000
let phase_margin_high_deg = 180 + phase_high
let phase_margin_low_deg = 180 + phase_low
let phase_margin_deg = min(phase_margin_high_deg, phase_margin_low_deg)
echo phase_margin_high_deg = $&phase_margin_high_deg
echo phase_margin_low_deg = $&phase_margin_low_deg
echo gain_db = $&gain_db
echo unity_khz = $&unity_khz
echo phase_margin_deg = $&phase_margin_deg
.endc
.end
