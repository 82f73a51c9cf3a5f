* stability.sp    threshold buffer loop gain at its line load

*---------------------------------------------------------------- Options
* The tap is tens of gigaohms at slow, so the default gmin and abstol are
* cut to keep its operating point.
.option gmin=1e-18 abstol=1e-16 reltol=1e-4

*---------------------------------------------------------------- Parameters
.param vdd=0.45 vdd_periph=1.8

*---------------------------------------------------------------- Supplies
vpix    vdd_pix    0 {vdd}
vbuf    vdd_buf    0 {vdd}
vperiph vdd_periph 0 {vdd_periph}

*---------------------------------------------------------------- Bias and threshold
* Tail code 3 and threshold code 8.
iref    vdd_periph iref 0.8n
xmirror 0 iref 0 vdd_periph vdd_periph vbn tail_mirror
xladder vdd_pix vdd_periph 0 vdd_periph 0 0 0 tap vth_ladder

*---------------------------------------------------------------- DUT
xbuffer vdd_buf 0 vbn tap vth vth_buffer

* Loop-gain probe across the buffer's feedback strap, which .control opens.
* Voltage injection toward the pair gate, current injection into the line.
vinject xbuffer.feedback vth dc 0 ac 1
iinject 0 vth dc 0 ac 0

*---------------------------------------------------------------- Line load
* 16 pixel input gates (nfet_01v8_lvt 8/1), each with its own tail unit,
* and the wire along the column.
xgate[0]  vdd_pix vth src0  0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[1]  vdd_pix vth src1  0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[2]  vdd_pix vth src2  0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[3]  vdd_pix vth src3  0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[4]  vdd_pix vth src4  0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[5]  vdd_pix vth src5  0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[6]  vdd_pix vth src6  0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[7]  vdd_pix vth src7  0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[8]  vdd_pix vth src8  0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[9]  vdd_pix vth src9  0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[10] vdd_pix vth src10 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[11] vdd_pix vth src11 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[12] vdd_pix vth src12 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[13] vdd_pix vth src13 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[14] vdd_pix vth src14 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgate[15] vdd_pix vth src15 0 sky130_fd_pr__nfet_01v8_lvt W=8 L=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtail[0]  src0  vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail[1]  src1  vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail[2]  src2  vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail[3]  src3  vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail[4]  src4  vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail[5]  src5  vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail[6]  src6  vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail[7]  src7  vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail[8]  src8  vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail[9]  src9  vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail[10] src10 vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail[11] src11 vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail[12] src12 vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail[13] src13 vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail[14] src14 vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail[15] src15 vbn 0 0 sky130_fd_pr__nfet_01v8 W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_vth vth 0 65f

*---------------------------------------------------------------- Control
.control
set num_threads=1
save v(vth) v(xbuffer.feedback) i(vinject) i(vbuf)

* closed loop, for the operating point and the buffer current
op
let buffer_na = -i(vbuf) * 1e9

* Tian probe, strap opened
alter @r.xbuffer.r1[resistance] = 1e15
ac dec 20 10m 10meg
let current_v = i(vinject)
let line_v = v(vth)
alter vinject acmag = 0
alter iinject acmag = 1
ac dec 20 10m 10meg
let current_i = i(vinject)
let line_i = v(vth)
let loop = -1 / (1 - 1 / (2 * (ac1.current_v * line_i - ac1.line_v * current_i) - ac1.line_v - current_i))
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db=0
meas ac loop_deg_at_ugf find loop_deg when loop_db=0
meas ac dc_gain_db find loop_db at=10m
let line_ohm = mag(line_i)
meas ac zout_ohm find line_ohm at=10m
let phase_margin_deg = 180 + loop_deg_at_ugf
let zout_mohm = zout_ohm / 1e6
let buffer_na = op1.buffer_na
print phase_margin_deg ugf_hz dc_gain_db zout_mohm buffer_na
.endc

.end
