* delay.sp    threshold crossing to the 1.8 V row request at 1 nA

*---------------------------------------------------------------- Options
* At slow the ladder tap is a source of about 45 Gohm carrying 2 pA, so the
* default gmin of 1 pS at every junction of the tap tree pulls it down.
.option gmin=1e-18 abstol=1e-15

*---------------------------------------------------------------- Parameters
.param vdd=0.45 vdd_periph=1.8 v_eh=0.15 iph=1n
.param r_drive=1k t_edge=20n t_clock=1u
.csparam half_periph={vdd_periph/2}

*---------------------------------------------------------------- Include
.include $ROOT/spice/photodiode.spice

*---------------------------------------------------------------- Supplies
vpix    vdd_pix    0 {vdd}
vperiph vdd_periph 0 {vdd_periph}
veh     veh        0 {v_eh}

*---------------------------------------------------------------- Bias and threshold
* Tail code 3 and threshold code 8, as in normal frames.
iref      vdd_periph iref 0.8n
xmirror   0 iref 0 vdd_periph vdd_periph vbn tail_mirror
xladder   vdd_pix vdd_periph 0 vdd_periph 0 0 0 tap vth_ladder
xbuffer   vdd_periph 0 vbn tap vth vth_buffer
xbias     vdd_pix vdd_periph 0 vth vbn vbp vsp vcl load_bias
cwire_vth vth 0 65f
cwire_vbp vbp 0 65f
cwire_vsp vsp 0 65f
cwire_vcl vcl 0 65f

*---------------------------------------------------------------- Controls
* Reset for 8 us with the line precharge inside it, as the controller does.
vreset_drive     reset_drive     0 pwl(0 0 1u 0 {1u+t_edge} {vdd_periph} 9u {vdd_periph} {9u+t_edge} 0)
rreset           reset_drive     reset {r_drive}
vprecharge_drive precharge_drive 0 pwl(0 0 3u 0 {3u+t_edge} {vdd_periph} 7u {vdd_periph} {7u+t_edge} 0)
rprecharge       precharge_drive precharge {r_drive}

*---------------------------------------------------------------- Row grant
* Two kit flip-flops on a 1 MHz clock synchronise the row request, and a
* kit buffer drives ack_row, as the controller's grant path does. The flops
* are cleared with the reset pulse, so the grant starts low.
vclock_drive clock_drive 0 pulse(0 {vdd_periph} {t_clock/2} {t_edge} {t_edge} {t_clock/2-t_edge} {t_clock})
rclock       clock_drive clock_pad {r_drive}
xclock       clock_pad 0 0 vdd_periph vdd_periph clock sky130_fd_sc_hd__buf_2
xclear       reset 0 0 vdd_periph vdd_periph clear_n sky130_fd_sc_hd__inv_1
xsync1       clock req_row clear_n 0 0 vdd_periph vdd_periph sync1 sky130_fd_sc_hd__dfrtp_1
xsync2       clock sync1 clear_n 0 0 vdd_periph vdd_periph sync2 sky130_fd_sc_hd__dfrtp_1
xgrant       sync2 0 0 vdd_periph vdd_periph ack_row sky130_fd_sc_hd__buf_2

*---------------------------------------------------------------- Request lines
xpull_row   vdd_pix 0 row_n precharge pullup
xshift_row  vdd_pix vdd_periph 0 row_n req_row level_shifter
cabsent_row row_n 0 0.7p
cwire_row   row_n 0 5f

xpull_col   vdd_pix 0 col_n precharge pullup
xshift_col  vdd_pix vdd_periph 0 col_n req_col level_shifter
cabsent_col col_n 0 0.7p
cwire_col   col_n 0 65f

* the controller's synchroniser on the column request
cinput_col  req_col 0 5f

*---------------------------------------------------------------- DUT
xdiode pd_k pd_a photodiode iph={iph}
xpix vdd_pix vdd_periph 0 veh pd_k pd_a vth vbn vbp vsp vcl reset ack_row 0 0 row_n col_n pixel

*---------------------------------------------------------------- Control
.control
* A request output can rise at power-up, before the first precharge, so
* the request edges are taken after the reset pulse.
save v(pd_k) v(vth) v(req_row) v(req_col)
tran 50n 420u
meas tran t_cross when v(pd_k)=v(vth) fall=1
meas tran t_row   when v(req_row)=$&half_periph rise=1 td=10u
meas tran t_col   when v(req_col)=$&half_periph rise=1 td=10u
let delay_us     = (t_row - t_cross) * 1e6
let col_delay_us = (t_col - t_cross) * 1e6
print delay_us col_delay_us
.endc

.end
