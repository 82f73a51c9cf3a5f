* delay.sp    threshold crossing to the 1.8 V row request at 1 nA

*---------------------------------------------------------------- Options
* At slow the ladder tap is a source of about 45 Gohm carrying 2 pA, so the
* default gmin of 1 pS at every junction of the tap tree pulls it down.
.option gmin=1e-18 abstol=1e-15

*---------------------------------------------------------------- Parameters
.param vdd=0.45 vdd_periph=1.8 v_eh=0.15 iph=1n
.param r_drive=1k t_edge=20n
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
xbuffer   vdd_pix 0 vbn tap vth vth_buffer
cwire_vth vth 0 65f

*---------------------------------------------------------------- Controls
* Reset for 8 us with the line precharge inside it, as the controller does.
vreset_drive     reset_drive     0 pwl(0 0 1u 0 {1u+t_edge} {vdd_periph} 9u {vdd_periph} {9u+t_edge} 0)
rreset           reset_drive     reset {r_drive}
vprecharge_drive precharge_drive 0 pwl(0 0 3u 0 {3u+t_edge} {vdd_periph} 7u {vdd_periph} {7u+t_edge} 0)
rprecharge       precharge_drive precharge {r_drive}

* The row grant follows the row request through an RC of about 1 us, which
* stands in for the controller and exercises the column pull-down.
rack req_row ack_row 1meg
cack ack_row 0 1p

*---------------------------------------------------------------- Request lines
xpull_row   vdd_pix 0 row_n precharge pullup
xshift_row  vdd_pix vdd_periph 0 row_n req_row level_shifter
cabsent_row row_n 0 0.7p
cwire_row   row_n 0 5f

xpull_col   vdd_pix 0 col_n precharge pullup
xshift_col  vdd_pix vdd_periph 0 col_n req_col level_shifter
cabsent_col col_n 0 0.7p
cwire_col   col_n 0 65f

* synchroniser inputs
cinput_row req_row 0 5f
cinput_col req_col 0 5f

*---------------------------------------------------------------- DUT
xdiode pd_k pd_a photodiode iph={iph}
xpix vdd_pix vdd_periph 0 veh pd_k pd_a vth vbn reset ack_row 0 0 row_n col_n pixel

*---------------------------------------------------------------- Control
.control
save v(pd_k) v(vth) v(req_row) v(req_col)
tran 20n 420u
meas tran t_cross when v(pd_k)=v(vth) fall=1
meas tran t_row   when v(req_row)=$&half_periph rise=1
meas tran t_col   when v(req_col)=$&half_periph rise=1
let delay_us     = (t_row - t_cross) * 1e6
let col_delay_us = (t_col - t_cross) * 1e6
print delay_us col_delay_us
.endc

.end
