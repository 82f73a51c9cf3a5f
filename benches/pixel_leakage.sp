* pixel_leakage.sp    leakage on the integrating node while sensing

*---------------------------------------------------------------- Parameters
.param vdd=0.45 vdd_periph=1.8 v_eh=0.15
.param r_drive=1k t_edge=20n

*---------------------------------------------------------------- Supplies
vpix    vdd_pix    0 {vdd}
vperiph vdd_periph 0 {vdd_periph}
veh     veh        0 {v_eh}

*---------------------------------------------------------------- Bias
* The pixel alone: tail and load gates from kit diodes at the pixel's own
* currents, the second-stage line, the clamp line and the threshold (code 8)
* from the bench through 100 kohm. None of them moves the leakage on V_n.
itail  vbn 0 0.2n
xtail  vbn vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
iload  0 vbp 0.1n
xload  vbp vbp vdd_pix vdd_pix sky130_fd_pr__pfet_01v8_lvt W=2.5 L=20 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
vsp_source vsp_drive 0 {vdd}
rsp        vsp_drive vsp 100k
vcl_source vcl_drive 0 {0.25*vdd}
rcl        vcl_drive vcl 100k
vth_source vth_drive 0 {vdd*53/96}
rth        vth_drive vth 100k

*---------------------------------------------------------------- Controls
* One reset pulse leaves the latch in sensing mode.
vreset_drive reset_drive 0 pwl(0 0 1u 0 {1u+t_edge} {vdd_periph} 5u {vdd_periph} {5u+t_edge} 0)
rreset       reset_drive reset {r_drive}

*---------------------------------------------------------------- DUT
* V_n is held 0.1 V under the supply, where it sits early in a frame, so
* the current in vsense is everything that leaks off the integrating node.
vsense pd_k 0 {vdd - 0.1}
xpix vdd_pix vdd_periph 0 veh pd_k pd_a vth vbn vbp vsp vcl reset 0 0 0 vdd_pix vdd_pix pixel

*---------------------------------------------------------------- Control
.control
save i(vsense) v(reset)

* The tail and cascode nodes couple about 0.1 pF onto V_n and settle for
* some 100 us after reset, so the average is taken well after that.
tran 50n 400u
meas tran i_vn avg i(vsense) from=300u to=400u
let vn_leakage_pa = abs(i_vn) * 1e12
print vn_leakage_pa
.endc

.end
