* ----------------------------------------------------------------
* column_rig.spice    column, controller and photodiodes for benches
* ----------------------------------------------------------------
* Parameters from the deck: iph0 .. iph15, t_start and t_hold (start level), v_eh,
* and optionally fuse_code (default 8) and cosim_delay, the controller's
* output delay (default 1 ns, that of d_cosim).

* ---------------------------------------------------------------- simulator
* At slow the ladder tap is a source of about 45 Gohm carrying 2 pA, so the
* default gmin of 1 pS at every junction of the tap tree pulls the tap down,
* and an abstol of 1 pA lets it drift. At 1 fS and 0.1 pA the tap moves by
* 0.05 mV at tt against 1e-18 and 1e-15, and the operating point converges
* by gmin stepping. Dynamic gmin stepping from its default 1 mS with 100
* iterations a step failed in some mismatch samples and fell through to a
* transient start; from 1 uS with 1000 iterations a step it converges, in
* half the iterations.
.option klu
.option gmin=1e-15 abstol=1e-13 gminfactor=1e4 itl1=1000

* Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole
* circuit, which doubles the time points of a frame. The controller's side
* needs no such margin, so xtrtol puts the default back.
.control
set xtrtol=7
.endc

.include $ROOT/spice/column.spice
.include $ROOT/spice/photodiode.spice

* ---------------------------------------------------------------- supplies
vpix    vdd_pix    0 {vdd}
vperiph vdd_periph 0 {vdd_periph}
vss     vss        0 0
veh     veh        0 {v_eh}

* ---------------------------------------------------------------- bench inputs
* rst_n and start from a 50 ohm source with 5 ns edges
vrst   rst_src   0 pwl(0 0 2u 0 2.005u {vdd_periph})
vstart start_src 0 pwl(0 0 {t_start} 0 {t_start+5n} {vdd_periph} {t_hold} {vdd_periph} {t_hold+5n} 0)
rrst   rst_src   rst_pad   50
rstart start_src start_pad 50
xrst   rst_pad   vss vss vdd_periph vdd_periph rst_in   sky130_fd_sc_hd__buf_2
xstart start_pad vss vss vdd_periph vdd_periph start_in sky130_fd_sc_hd__buf_2

* reference current and straps
iref    vdd_periph iref 0.8n
rtail2  tail_code2 vss        1k
rtail1  tail_code1 vdd_periph 1k
rtail0  tail_code0 vdd_periph 1k
* The last .param of a name wins, so a deck sets another fuse code or
* output delay after its include of this file.
.param fuse_code=8
vfuse3  fuse3 0 {vdd_periph * floor(fuse_code / 8)}
vfuse2  fuse2 0 {vdd_periph * (floor(fuse_code / 4) - 2 * floor(fuse_code / 8))}
vfuse1  fuse1 0 {vdd_periph * (floor(fuse_code / 2) - 2 * floor(fuse_code / 4))}
vfuse0  fuse0 0 {vdd_periph * (fuse_code - 2 * floor(fuse_code / 2))}

* ---------------------------------------------------------------- controller
* column_ctrl runs through d_cosim, verilated. Its inputs are read by kit
* buffers; its outputs reach the column through kit buffers on vdd_periph.
* The 1 MHz clock reaches only the controller, so it is a digital source:
* an analog clock edge costs some 20 time points of the whole column.
aclock 0 clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[1meg 1meg] duty_cycle=0.5 init_phase=180
xreq_col req_col vss vss vdd_periph vdd_periph req_col_in sky130_fd_sc_hd__buf_1
xreq0  req_row0 vss vss vdd_periph vdd_periph req_row0_in sky130_fd_sc_hd__buf_1
xreq1  req_row1 vss vss vdd_periph vdd_periph req_row1_in sky130_fd_sc_hd__buf_1
xreq2  req_row2 vss vss vdd_periph vdd_periph req_row2_in sky130_fd_sc_hd__buf_1
xreq3  req_row3 vss vss vdd_periph vdd_periph req_row3_in sky130_fd_sc_hd__buf_1
xreq4  req_row4 vss vss vdd_periph vdd_periph req_row4_in sky130_fd_sc_hd__buf_1
xreq5  req_row5 vss vss vdd_periph vdd_periph req_row5_in sky130_fd_sc_hd__buf_1
xreq6  req_row6 vss vss vdd_periph vdd_periph req_row6_in sky130_fd_sc_hd__buf_1
xreq7  req_row7 vss vss vdd_periph vdd_periph req_row7_in sky130_fd_sc_hd__buf_1
xreq8  req_row8 vss vss vdd_periph vdd_periph req_row8_in sky130_fd_sc_hd__buf_1
xreq9  req_row9 vss vss vdd_periph vdd_periph req_row9_in sky130_fd_sc_hd__buf_1
xreq10 req_row10 vss vss vdd_periph vdd_periph req_row10_in sky130_fd_sc_hd__buf_1
xreq11 req_row11 vss vss vdd_periph vdd_periph req_row11_in sky130_fd_sc_hd__buf_1
xreq12 req_row12 vss vss vdd_periph vdd_periph req_row12_in sky130_fd_sc_hd__buf_1
xreq13 req_row13 vss vss vdd_periph vdd_periph req_row13_in sky130_fd_sc_hd__buf_1
xreq14 req_row14 vss vss vdd_periph vdd_periph req_row14_in sky130_fd_sc_hd__buf_1
xreq15 req_row15 vss vss vdd_periph vdd_periph req_row15_in sky130_fd_sc_hd__buf_1
abridge_in [rst_in start_in fuse3 fuse2 fuse1 fuse0 req_row15_in req_row14_in req_row13_in req_row12_in req_row11_in req_row10_in req_row9_in req_row8_in req_row7_in req_row6_in req_row5_in req_row4_in req_row3_in req_row2_in req_row1_in req_row0_in req_col_in]
+ [rst_n start fuse_d3 fuse_d2 fuse_d1 fuse_d0 req_d15 req_d14 req_d13 req_d12 req_d11 req_d10 req_d9 req_d8 req_d7 req_d6 req_d5 req_d4 req_d3 req_d2 req_d1 req_d0 req_col_d] bridge_in
.model bridge_in adc_bridge in_low={0.3*vdd_periph} in_high={0.7*vdd_periph} rise_delay=1n fall_delay=1n
actrl [clk rst_n start fuse_d3 fuse_d2 fuse_d1 fuse_d0 req_d15 req_d14 req_d13 req_d12 req_d11 req_d10 req_d9 req_d8 req_d7 req_d6 req_d5 req_d4 req_d3 req_d2 req_d1 req_d0 req_col_d]
+ [reset_d lock_col_d ack_d15 ack_d14 ack_d13 ack_d12 ack_d11 ack_d10 ack_d9 ack_d8 ack_d7 ack_d6 ack_d5 ack_d4 ack_d3 ack_d2 ack_d1 ack_d0 vth_d3 vth_d2 vth_d1 vth_d0
+ lock_d15 lock_d14 lock_d13 lock_d12 lock_d11 lock_d10 lock_d9 lock_d8 lock_d7 lock_d6 lock_d5 lock_d4 lock_d3 lock_d2 lock_d1 lock_d0 ready_d event_valid_d event_addr_d3 event_addr_d2 event_addr_d1 event_addr_d0 frame_done_d
+ prech_col_d prech_d15 prech_d14 prech_d13 prech_d12 prech_d11 prech_d10 prech_d9 prech_d8 prech_d7 prech_d6 prech_d5 prech_d4 prech_d3 prech_d2 prech_d1 prech_d0] controller
.param cosim_delay=1n
.model controller d_cosim simulation="$ROOT/build/cosim/column_ctrl_cosim.so" delay={cosim_delay}
abridge_out [reset_d lock_col_d prech_col_d prech_d0 prech_d1 prech_d2 prech_d3 prech_d4 prech_d5 prech_d6 prech_d7 prech_d8 prech_d9 prech_d10 prech_d11 prech_d12 prech_d13 prech_d14 prech_d15 ack_d0 ack_d1 ack_d2 ack_d3 ack_d4 ack_d5 ack_d6 ack_d7 ack_d8 ack_d9 ack_d10 ack_d11 ack_d12 ack_d13 ack_d14 ack_d15 lock_d0 lock_d1 lock_d2 lock_d3 lock_d4 lock_d5 lock_d6 lock_d7 lock_d8 lock_d9 lock_d10 lock_d11 lock_d12 lock_d13 lock_d14 lock_d15 vth_d0 vth_d1 vth_d2 vth_d3]
+ [reset_a lock_col_a precharge_col_a precharge0_a precharge1_a precharge2_a precharge3_a precharge4_a precharge5_a precharge6_a precharge7_a precharge8_a precharge9_a precharge10_a precharge11_a precharge12_a precharge13_a precharge14_a precharge15_a ack_row0_a ack_row1_a ack_row2_a ack_row3_a ack_row4_a ack_row5_a ack_row6_a ack_row7_a ack_row8_a ack_row9_a ack_row10_a ack_row11_a ack_row12_a ack_row13_a ack_row14_a ack_row15_a lock_row0_a lock_row1_a lock_row2_a lock_row3_a lock_row4_a lock_row5_a lock_row6_a lock_row7_a lock_row8_a lock_row9_a lock_row10_a lock_row11_a lock_row12_a lock_row13_a lock_row14_a lock_row15_a vth_code0_a vth_code1_a vth_code2_a vth_code3_a] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd_periph} t_rise=2n t_fall=2n
xdrv_reset          reset_a vss vss vdd_periph vdd_periph reset sky130_fd_sc_hd__buf_2
xdrv_lock_col       lock_col_a vss vss vdd_periph vdd_periph lock_col sky130_fd_sc_hd__buf_2
xdrv_precharge_col  precharge_col_a vss vss vdd_periph vdd_periph precharge_col sky130_fd_sc_hd__buf_2
xdrv_precharge0     precharge0_a vss vss vdd_periph vdd_periph precharge0 sky130_fd_sc_hd__buf_2
xdrv_precharge1     precharge1_a vss vss vdd_periph vdd_periph precharge1 sky130_fd_sc_hd__buf_2
xdrv_precharge2     precharge2_a vss vss vdd_periph vdd_periph precharge2 sky130_fd_sc_hd__buf_2
xdrv_precharge3     precharge3_a vss vss vdd_periph vdd_periph precharge3 sky130_fd_sc_hd__buf_2
xdrv_precharge4     precharge4_a vss vss vdd_periph vdd_periph precharge4 sky130_fd_sc_hd__buf_2
xdrv_precharge5     precharge5_a vss vss vdd_periph vdd_periph precharge5 sky130_fd_sc_hd__buf_2
xdrv_precharge6     precharge6_a vss vss vdd_periph vdd_periph precharge6 sky130_fd_sc_hd__buf_2
xdrv_precharge7     precharge7_a vss vss vdd_periph vdd_periph precharge7 sky130_fd_sc_hd__buf_2
xdrv_precharge8     precharge8_a vss vss vdd_periph vdd_periph precharge8 sky130_fd_sc_hd__buf_2
xdrv_precharge9     precharge9_a vss vss vdd_periph vdd_periph precharge9 sky130_fd_sc_hd__buf_2
xdrv_precharge10    precharge10_a vss vss vdd_periph vdd_periph precharge10 sky130_fd_sc_hd__buf_2
xdrv_precharge11    precharge11_a vss vss vdd_periph vdd_periph precharge11 sky130_fd_sc_hd__buf_2
xdrv_precharge12    precharge12_a vss vss vdd_periph vdd_periph precharge12 sky130_fd_sc_hd__buf_2
xdrv_precharge13    precharge13_a vss vss vdd_periph vdd_periph precharge13 sky130_fd_sc_hd__buf_2
xdrv_precharge14    precharge14_a vss vss vdd_periph vdd_periph precharge14 sky130_fd_sc_hd__buf_2
xdrv_precharge15    precharge15_a vss vss vdd_periph vdd_periph precharge15 sky130_fd_sc_hd__buf_2
xdrv_ack_row0       ack_row0_a vss vss vdd_periph vdd_periph ack_row0 sky130_fd_sc_hd__buf_2
xdrv_ack_row1       ack_row1_a vss vss vdd_periph vdd_periph ack_row1 sky130_fd_sc_hd__buf_2
xdrv_ack_row2       ack_row2_a vss vss vdd_periph vdd_periph ack_row2 sky130_fd_sc_hd__buf_2
xdrv_ack_row3       ack_row3_a vss vss vdd_periph vdd_periph ack_row3 sky130_fd_sc_hd__buf_2
xdrv_ack_row4       ack_row4_a vss vss vdd_periph vdd_periph ack_row4 sky130_fd_sc_hd__buf_2
xdrv_ack_row5       ack_row5_a vss vss vdd_periph vdd_periph ack_row5 sky130_fd_sc_hd__buf_2
xdrv_ack_row6       ack_row6_a vss vss vdd_periph vdd_periph ack_row6 sky130_fd_sc_hd__buf_2
xdrv_ack_row7       ack_row7_a vss vss vdd_periph vdd_periph ack_row7 sky130_fd_sc_hd__buf_2
xdrv_ack_row8       ack_row8_a vss vss vdd_periph vdd_periph ack_row8 sky130_fd_sc_hd__buf_2
xdrv_ack_row9       ack_row9_a vss vss vdd_periph vdd_periph ack_row9 sky130_fd_sc_hd__buf_2
xdrv_ack_row10      ack_row10_a vss vss vdd_periph vdd_periph ack_row10 sky130_fd_sc_hd__buf_2
xdrv_ack_row11      ack_row11_a vss vss vdd_periph vdd_periph ack_row11 sky130_fd_sc_hd__buf_2
xdrv_ack_row12      ack_row12_a vss vss vdd_periph vdd_periph ack_row12 sky130_fd_sc_hd__buf_2
xdrv_ack_row13      ack_row13_a vss vss vdd_periph vdd_periph ack_row13 sky130_fd_sc_hd__buf_2
xdrv_ack_row14      ack_row14_a vss vss vdd_periph vdd_periph ack_row14 sky130_fd_sc_hd__buf_2
xdrv_ack_row15      ack_row15_a vss vss vdd_periph vdd_periph ack_row15 sky130_fd_sc_hd__buf_2
xdrv_lock_row0      lock_row0_a vss vss vdd_periph vdd_periph lock_row0 sky130_fd_sc_hd__buf_2
xdrv_lock_row1      lock_row1_a vss vss vdd_periph vdd_periph lock_row1 sky130_fd_sc_hd__buf_2
xdrv_lock_row2      lock_row2_a vss vss vdd_periph vdd_periph lock_row2 sky130_fd_sc_hd__buf_2
xdrv_lock_row3      lock_row3_a vss vss vdd_periph vdd_periph lock_row3 sky130_fd_sc_hd__buf_2
xdrv_lock_row4      lock_row4_a vss vss vdd_periph vdd_periph lock_row4 sky130_fd_sc_hd__buf_2
xdrv_lock_row5      lock_row5_a vss vss vdd_periph vdd_periph lock_row5 sky130_fd_sc_hd__buf_2
xdrv_lock_row6      lock_row6_a vss vss vdd_periph vdd_periph lock_row6 sky130_fd_sc_hd__buf_2
xdrv_lock_row7      lock_row7_a vss vss vdd_periph vdd_periph lock_row7 sky130_fd_sc_hd__buf_2
xdrv_lock_row8      lock_row8_a vss vss vdd_periph vdd_periph lock_row8 sky130_fd_sc_hd__buf_2
xdrv_lock_row9      lock_row9_a vss vss vdd_periph vdd_periph lock_row9 sky130_fd_sc_hd__buf_2
xdrv_lock_row10     lock_row10_a vss vss vdd_periph vdd_periph lock_row10 sky130_fd_sc_hd__buf_2
xdrv_lock_row11     lock_row11_a vss vss vdd_periph vdd_periph lock_row11 sky130_fd_sc_hd__buf_2
xdrv_lock_row12     lock_row12_a vss vss vdd_periph vdd_periph lock_row12 sky130_fd_sc_hd__buf_2
xdrv_lock_row13     lock_row13_a vss vss vdd_periph vdd_periph lock_row13 sky130_fd_sc_hd__buf_2
xdrv_lock_row14     lock_row14_a vss vss vdd_periph vdd_periph lock_row14 sky130_fd_sc_hd__buf_2
xdrv_lock_row15     lock_row15_a vss vss vdd_periph vdd_periph lock_row15 sky130_fd_sc_hd__buf_2
xdrv_vth_code0      vth_code0_a vss vss vdd_periph vdd_periph vth_code0 sky130_fd_sc_hd__buf_2
xdrv_vth_code1      vth_code1_a vss vss vdd_periph vdd_periph vth_code1 sky130_fd_sc_hd__buf_2
xdrv_vth_code2      vth_code2_a vss vss vdd_periph vdd_periph vth_code2 sky130_fd_sc_hd__buf_2
xdrv_vth_code3      vth_code3_a vss vss vdd_periph vdd_periph vth_code3 sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- photodiodes
* vpd measures each anode current, which is the current into V_EH once locked.
xpd0  pd_k0 pd_m0 photodiode iph={iph0}
vpd0  pd_m0 pd_a0 0
xpd1  pd_k1 pd_m1 photodiode iph={iph1}
vpd1  pd_m1 pd_a1 0
xpd2  pd_k2 pd_m2 photodiode iph={iph2}
vpd2  pd_m2 pd_a2 0
xpd3  pd_k3 pd_m3 photodiode iph={iph3}
vpd3  pd_m3 pd_a3 0
xpd4  pd_k4 pd_m4 photodiode iph={iph4}
vpd4  pd_m4 pd_a4 0
xpd5  pd_k5 pd_m5 photodiode iph={iph5}
vpd5  pd_m5 pd_a5 0
xpd6  pd_k6 pd_m6 photodiode iph={iph6}
vpd6  pd_m6 pd_a6 0
xpd7  pd_k7 pd_m7 photodiode iph={iph7}
vpd7  pd_m7 pd_a7 0
xpd8  pd_k8 pd_m8 photodiode iph={iph8}
vpd8  pd_m8 pd_a8 0
xpd9  pd_k9 pd_m9 photodiode iph={iph9}
vpd9  pd_m9 pd_a9 0
xpd10 pd_k10 pd_m10 photodiode iph={iph10}
vpd10 pd_m10 pd_a10 0
xpd11 pd_k11 pd_m11 photodiode iph={iph11}
vpd11 pd_m11 pd_a11 0
xpd12 pd_k12 pd_m12 photodiode iph={iph12}
vpd12 pd_m12 pd_a12 0
xpd13 pd_k13 pd_m13 photodiode iph={iph13}
vpd13 pd_m13 pd_a13 0
xpd14 pd_k14 pd_m14 photodiode iph={iph14}
vpd14 pd_m14 pd_a14 0
xpd15 pd_k15 pd_m15 photodiode iph={iph15}
vpd15 pd_m15 pd_a15 0

* ---------------------------------------------------------------- column
xcol vdd_pix vdd_periph vss veh iref tail_code2 tail_code1 tail_code0 vth_code3 vth_code2 vth_code1 vth_code0 reset lock_col precharge_col
+ precharge0 precharge1 precharge2 precharge3 precharge4 precharge5 precharge6 precharge7 precharge8 precharge9 precharge10 precharge11 precharge12 precharge13 precharge14 precharge15
+ ack_row0 ack_row1 ack_row2 ack_row3 ack_row4 ack_row5 ack_row6 ack_row7 ack_row8 ack_row9 ack_row10 ack_row11 ack_row12 ack_row13 ack_row14 ack_row15
+ lock_row0 lock_row1 lock_row2 lock_row3 lock_row4 lock_row5 lock_row6 lock_row7 lock_row8 lock_row9 lock_row10 lock_row11 lock_row12 lock_row13 lock_row14 lock_row15
+ pd_k0 pd_k1 pd_k2 pd_k3 pd_k4 pd_k5 pd_k6 pd_k7 pd_k8 pd_k9 pd_k10 pd_k11 pd_k12 pd_k13 pd_k14 pd_k15
+ pd_a0 pd_a1 pd_a2 pd_a3 pd_a4 pd_a5 pd_a6 pd_a7 pd_a8 pd_a9 pd_a10 pd_a11 pd_a12 pd_a13 pd_a14 pd_a15
+ req_row0 req_row1 req_row2 req_row3 req_row4 req_row5 req_row6 req_row7 req_row8 req_row9 req_row10 req_row11 req_row12 req_row13 req_row14 req_row15 req_col vth column
