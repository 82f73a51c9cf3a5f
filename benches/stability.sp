* stability.sp    loop gain of the threshold buffer and of load_bias

*---------------------------------------------------------------- Options
* The tap is tens of gigaohms at slow, so the default gmin and abstol are
* cut to keep its operating point.
.option gmin=1e-18 abstol=1e-16 reltol=1e-4

*---------------------------------------------------------------- Parameters
.param vdd=0.45 vdd_periph=1.8

*---------------------------------------------------------------- Supplies
vpix    vdd_pix    0 {vdd}
vbuf    vdd_buf    0 {vdd_periph}
vperiph vdd_periph 0 {vdd_periph}

*---------------------------------------------------------------- Bias and threshold
* Tail code 3 and threshold code 8.
iref    vdd_periph iref 0.8n
xmirror 0 iref 0 vdd_periph vdd_periph vbn tail_mirror
xladder vdd_pix vdd_periph 0 vdd_periph 0 0 0 tap vth_ladder

*---------------------------------------------------------------- DUT
xbuffer vdd_buf 0 vbn tap vth vth_buffer
xbias   vdd_pix vdd_periph 0 vth vbn vbp vsp vcl load_bias

* Loop-gain probes across each loop's metal strap, which .control opens.
* Voltage injection toward the strap's driven side, current injection
* into the line.
vinject_buf  xbuffer.feedback vth dc 0 ac 1
iinject_buf  0 vth dc 0 ac 0
vinject_bias xbias.drive vbp dc 0 ac 0
iinject_bias 0 vbp dc 0 ac 0

*---------------------------------------------------------------- Threshold line load
* 16 pixel input gates (nfet_01v8_lvt 8/2), each with its own tail unit,
* and the wire along the column.
xgate[0]  vdd_pix vth src0  0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[1]  vdd_pix vth src1  0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[2]  vdd_pix vth src2  0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[3]  vdd_pix vth src3  0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[4]  vdd_pix vth src4  0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[5]  vdd_pix vth src5  0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[6]  vdd_pix vth src6  0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[7]  vdd_pix vth src7  0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[8]  vdd_pix vth src8  0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[9]  vdd_pix vth src9  0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[10] vdd_pix vth src10 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[11] vdd_pix vth src11 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[12] vdd_pix vth src12 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[13] vdd_pix vth src13 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[14] vdd_pix vth src14 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[15] vdd_pix vth src15 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail[0]  src0  vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail[1]  src1  vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail[2]  src2  vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail[3]  src3  vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail[4]  src4  vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail[5]  src5  vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail[6]  src6  vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail[7]  src7  vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail[8]  src8  vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail[9]  src9  vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail[10] src10 vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail[11] src11 vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail[12] src12 vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail[13] src13 vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail[14] src14 vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail[15] src15 vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwire_vth vth 0 65f

*---------------------------------------------------------------- Load gate line
* 16 pixel loads (pfet_01v8_lvt 2.5/20) behind their series switches, with
* out1 held where it rests during integration, and the wire along the column.
vout1 out1 0 {vdd - 0.1}
xswitch[0]  top0  0 vdd_pix vdd_pix sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch[1]  top1  0 vdd_pix vdd_pix sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch[2]  top2  0 vdd_pix vdd_pix sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch[3]  top3  0 vdd_pix vdd_pix sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch[4]  top4  0 vdd_pix vdd_pix sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch[5]  top5  0 vdd_pix vdd_pix sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch[6]  top6  0 vdd_pix vdd_pix sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch[7]  top7  0 vdd_pix vdd_pix sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch[8]  top8  0 vdd_pix vdd_pix sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch[9]  top9  0 vdd_pix vdd_pix sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch[10] top10 0 vdd_pix vdd_pix sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch[11] top11 0 vdd_pix vdd_pix sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch[12] top12 0 vdd_pix vdd_pix sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch[13] top13 0 vdd_pix vdd_pix sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch[14] top14 0 vdd_pix vdd_pix sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch[15] top15 0 vdd_pix vdd_pix sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xload[0]  out1 vbp top0  vdd_pix sky130_fd_pr__pfet_01v8_lvt W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload[1]  out1 vbp top1  vdd_pix sky130_fd_pr__pfet_01v8_lvt W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload[2]  out1 vbp top2  vdd_pix sky130_fd_pr__pfet_01v8_lvt W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload[3]  out1 vbp top3  vdd_pix sky130_fd_pr__pfet_01v8_lvt W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload[4]  out1 vbp top4  vdd_pix sky130_fd_pr__pfet_01v8_lvt W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload[5]  out1 vbp top5  vdd_pix sky130_fd_pr__pfet_01v8_lvt W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload[6]  out1 vbp top6  vdd_pix sky130_fd_pr__pfet_01v8_lvt W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload[7]  out1 vbp top7  vdd_pix sky130_fd_pr__pfet_01v8_lvt W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload[8]  out1 vbp top8  vdd_pix sky130_fd_pr__pfet_01v8_lvt W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload[9]  out1 vbp top9  vdd_pix sky130_fd_pr__pfet_01v8_lvt W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload[10] out1 vbp top10 vdd_pix sky130_fd_pr__pfet_01v8_lvt W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload[11] out1 vbp top11 vdd_pix sky130_fd_pr__pfet_01v8_lvt W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload[12] out1 vbp top12 vdd_pix sky130_fd_pr__pfet_01v8_lvt W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload[13] out1 vbp top13 vdd_pix sky130_fd_pr__pfet_01v8_lvt W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload[14] out1 vbp top14 vdd_pix sky130_fd_pr__pfet_01v8_lvt W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xload[15] out1 vbp top15 vdd_pix sky130_fd_pr__pfet_01v8_lvt W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
cwire_vbp vbp 0 81f
cwire_vcl vcl 0 65f

*---------------------------------------------------------------- Control
.control
set num_threads=1
save v(vth) v(vbp) i(vinject_buf) i(vinject_bias) i(vbuf) i(vperiph)

* closed loops, for the operating point and the buffer current
op
let buffer_na = -i(vbuf) * 1e9
let bias_vbp  = v(vbp)

* Tian probe on each loop in turn, both straps opened: voltage injection,
* then current injection, and the loop gain from the two runs
alter @r.xbuffer.r1[resistance] = 1e15
alter @r.xbias.r1[resistance] = 1e15
ac dec 20 10m 10meg
let current_v = i(vinject_buf)
let line_v = v(vth)
alter vinject_buf acmag = 0
alter iinject_buf acmag = 1
ac dec 20 10m 10meg
let current_i = i(vinject_buf)
let line_i = v(vth)
let loop = -1 / (1 - 1 / (2 * (ac1.current_v * line_i - ac1.line_v * current_i) - ac1.line_v - current_i))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db=0
meas ac loop_deg_at_ugf find loop_deg when loop_db=0
meas ac dc_gain_db find loop_db at=10m
let line_ohm = mag(line_i)
meas ac zout_ohm find line_ohm at=10m
let buffer_pm_deg = 180 + loop_deg_at_ugf
let zout_mohm = zout_ohm / 1e6
set buffer_pm = "$&buffer_pm_deg"
set buffer_ugf = "$&ugf_hz"
set buffer_gain = "$&dc_gain_db"
set buffer_zout = "$&zout_mohm"

alter iinject_buf acmag = 0
alter vinject_bias acmag = 1
ac dec 20 10m 10meg
let bias_current_v = i(vinject_bias)
let bias_line_v = v(vbp)
alter vinject_bias acmag = 0
alter iinject_bias acmag = 1
ac dec 20 10m 10meg
let bias_current_i = i(vinject_bias)
let bias_line_i = v(vbp)
let bias_loop = -1 / (1 - 1 / (2 * (ac3.bias_current_v * bias_line_i - ac3.bias_line_v * bias_current_i) - ac3.bias_line_v - bias_current_i))
let bias_loop_db = db(bias_loop)
let bias_loop_deg = 180 / pi * cph(bias_loop)
meas ac bias_ugf_hz when bias_loop_db=0
meas ac bias_deg_at_ugf find bias_loop_deg when bias_loop_db=0
meas ac bias_dc_gain_db find bias_loop_db at=10m
let bias_pm_deg = 180 + bias_deg_at_ugf

let buffer_pm_deg = $buffer_pm
let buffer_ugf_hz = $buffer_ugf
let buffer_dc_gain_db = $buffer_gain
let zout_mohm = $buffer_zout
let phase_margin_deg = bias_pm_deg
if buffer_pm_deg lt bias_pm_deg
  let phase_margin_deg = buffer_pm_deg
end
let buffer_na = op1.buffer_na
let vbp_v = op1.bias_vbp
print phase_margin_deg buffer_pm_deg bias_pm_deg buffer_ugf_hz bias_ugf_hz buffer_dc_gain_db bias_dc_gain_db zout_mohm buffer_na vbp_v
.endc

.end
