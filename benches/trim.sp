* trim.sp    trim search on the reference pixel

*---------------------------------------------------------------- Options
* At slow the tap is a source of tens of gigaohms carrying 2 pA, so gmin
* and chgtol are cut as in the ladder bench. With the default chgtol of
* 10 fC, more than a string node holds, the tap ends a trial 1.7 to 3.8% of
* the swing off. abstol and reltol follow the column rig, since the ladder
* bench's reltol of 1e-4 triples the time points. Any XSPICE device cuts
* trtol to 1 for the whole circuit, and xtrtol puts the default back.
.option klu
.option gmin=1e-18 abstol=1e-13 chgtol=1e-20 gminfactor=1e4 itl1=1000

.control
set xtrtol=7
.endc

*---------------------------------------------------------------- Parameters
* The search starts once the controller's 16-cycle hold is over. t_stop
* bounds five trials of TRIM_SETTLE_CYCLES plus 1000 counting cycles each,
* and the run stops where trim_done rises.
.param v_eh=0.15 iph_ref=500p
.param t_trim=40u t_trim_end=45u
.csparam t_stop={50u + 5 * (settle_cycles + 1000) * 1u}
.csparam t_step=0.2u t_max=1u

*---------------------------------------------------------------- Include
.include $ROOT/spice/photodiode.spice

*---------------------------------------------------------------- Supplies
vpix    vdd_pix    0 {vdd}
vperiph vdd_periph 0 {vdd_periph}
vss     vss        0 0
veh     veh        0 {v_eh}

*---------------------------------------------------------------- Bench inputs
* rst_n and trim_start from a 50 ohm source with 5 ns edges
vrst   rst_src   0 pwl(0 0 2u 0 2.005u {vdd_periph})
vtrim  trim_src  0 pwl(0 0 {t_trim} 0 {t_trim+5n} {vdd_periph} {t_trim_end} {vdd_periph} {t_trim_end+5n} 0)
rrst   rst_src   rst_pad   50
rtrim  trim_src  trim_pad  50
xrst   rst_pad   vss vss vdd_periph vdd_periph rst_in  sky130_fd_sc_hd__buf_2
xtrim  trim_pad  vss vss vdd_periph vdd_periph trim_in sky130_fd_sc_hd__buf_2

* reference current and tail code 3
iref    vdd_periph iref 0.8n
rtail2  tail_code2 vss        1k
rtail1  tail_code1 vdd_periph 1k
rtail0  tail_code0 vdd_periph 1k

*---------------------------------------------------------------- Controller
* column_ctrl through d_cosim, verilated, with trim_target tied to 400 in
* its shim. The clock is a digital source, as in the column rig.
* The controller's outputs reach the bench 1.1 us after the clock edge,
* longer than the 1 us maximum step. With the default 1 ns, an output change
* inside a step cuts the step back after the controller has already moved,
* and the retried step can end short of it ("XSPICE time is behind vtime").
* Every output moves by the same 1.1 us, so reset falls 1.1 us after the
* controller's timer starts, and each count is about one above T_int.
aclock 0 clk clock
.model clock d_osc cntl_array=[-1 1] freq_array=[1meg 1meg] duty_cycle=0.5 init_phase=180
xreq_col req_col  vss vss vdd_periph vdd_periph req_col_in  sky130_fd_sc_hd__buf_1
xreq0    req_row0 vss vss vdd_periph vdd_periph req_row0_in sky130_fd_sc_hd__buf_1
abridge_in [rst_in trim_in req_row0_in req_col_in] [rst_n trim_start req_d0 req_col_d] bridge_in
.model bridge_in adc_bridge in_low={0.3*vdd_periph} in_high={0.7*vdd_periph} rise_delay=1n fall_delay=1n
actrl [clk rst_n trim_start req_d0 req_col_d]
+ [reset_d lock_col_d lock_d0 ack_d0 prech_d0 prech_col_d vth_d3 vth_d2 vth_d1 vth_d0 done_d code_d3 code_d2 code_d1 code_d0] controller
.model controller d_cosim simulation="$ROOT/build/cosim_trim/trim_ctrl_cosim.so" delay=1.1u
abridge_out [reset_d lock_col_d lock_d0 ack_d0 prech_d0 prech_col_d vth_d3 vth_d2 vth_d1 vth_d0 done_d]
+ [reset_a lock_col_a lock_row0_a ack_row0_a precharge0_a precharge_col_a vth_code3_a vth_code2_a vth_code1_a vth_code0_a trim_done] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd_periph} t_rise=2n t_fall=2n
xdrv_reset         reset_a         vss vss vdd_periph vdd_periph reset         sky130_fd_sc_hd__buf_2
xdrv_lock_col      lock_col_a      vss vss vdd_periph vdd_periph lock_col      sky130_fd_sc_hd__buf_2
xdrv_lock_row0     lock_row0_a     vss vss vdd_periph vdd_periph lock_row0     sky130_fd_sc_hd__buf_2
xdrv_ack_row0      ack_row0_a      vss vss vdd_periph vdd_periph ack_row0      sky130_fd_sc_hd__buf_2
xdrv_precharge0    precharge0_a    vss vss vdd_periph vdd_periph precharge0    sky130_fd_sc_hd__buf_2
xdrv_precharge_col precharge_col_a vss vss vdd_periph vdd_periph precharge_col sky130_fd_sc_hd__buf_2
xdrv_vth_code3     vth_code3_a     vss vss vdd_periph vdd_periph vth_code3     sky130_fd_sc_hd__buf_2
xdrv_vth_code2     vth_code2_a     vss vss vdd_periph vdd_periph vth_code2     sky130_fd_sc_hd__buf_2
xdrv_vth_code1     vth_code1_a     vss vss vdd_periph vdd_periph vth_code1     sky130_fd_sc_hd__buf_2
xdrv_vth_code0     vth_code0_a     vss vss vdd_periph vdd_periph vth_code0     sky130_fd_sc_hd__buf_2

*---------------------------------------------------------------- Bias and threshold
xmirror vss iref tail_code2 tail_code1 tail_code0 vbn tail_mirror
xladder vdd_pix vdd_periph vss vth_code3 vth_code2 vth_code1 vth_code0 tap vth_ladder
xbuffer vdd_periph vss vbn tap vth vth_buffer
xbias   vdd_pix vdd_periph vss vth vbn vbp vsp vcl load_bias

*---------------------------------------------------------------- Reference pixel
xpd0  pd_k0 pd_m0 photodiode iph={iph_ref}
vpd0  pd_m0 pd_a0 0
xpix0 vdd_pix vdd_periph vss veh pd_k0 pd_a0 vth vbn vbp vsp vcl reset ack_row0 lock_row0 lock_col row_n0 col_n pixel

*---------------------------------------------------------------- Request lines
xpull_row0  vdd_pix vss row_n0 precharge0 pullup
xshift_row0 vdd_pix vdd_periph vss row_n0 req_row0 level_shifter
xpull_col   vdd_pix vss col_n precharge_col pullup
xshift_col  vdd_pix vdd_periph vss col_n req_col level_shifter

*---------------------------------------------------------------- Absent pixels
* The rest of a full array hangs 0.7 pF on the column line and on the row
* line. The other 15 pixels of the column load the shared lines as they do
* when locked: 33 to 35 fF each on vth, 112 to 119 fF on vbn, 107 to 112 fF
* on vbp, 3.0 fF on vsp and 1.2 fF on vcl, from an AC run of the extracted
* pixel at tt, slow and fast.
cabsent_row0 row_n0 vss 0.7p
cabsent_col  col_n  vss 0.7p
cothers_vth  vth    vss 0.51p
cothers_vbn  vbn    vss 1.74p
cothers_vbp  vbp    vss 1.65p
cothers_vsp  vsp    vss 45f
cothers_vcl  vcl    vss 18f

*---------------------------------------------------------------- Wire estimates
* As in the column: 0.1 fF/um along the column, 5 fF for the row stub.
cwire_col       col_n         vss 65f
cwire_vth       vth           vss 65f
cwire_vbn       vbn           vss 65f
cwire_vbp       vbp           vss 65f
cwire_vsp       vsp           vss 65f
cwire_vcl       vcl           vss 65f
cwire_reset     reset         vss 65f
cwire_precharge precharge_col vss 65f
cwire_lock_col  lock_col      vss 65f
cwire_veh       veh           vss 65f
cwire_row0      row_n0        vss 5f

*---------------------------------------------------------------- Control
.control
set num_threads=1
save v(trim_done)
stop when v(trim_done) > 0.9
tran $&t_step $&t_stop 0 $&t_max
.endc

.end
