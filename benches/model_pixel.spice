* ----------------------------------------------------------------
* model_pixel.spice    one pixel with its lines and the shared parts
* ----------------------------------------------------------------

* With hold = 1, V_n is held margin above the threshold line from 10 us to
* t_release and integrates from there, so a slow slope reaches the crossing
* in a few margins' time. With hold = 0 it integrates from the reset level.

* At slow the ladder tap is a source of about 45 Gohm carrying 2 pA, so the
* default gmin of 1 pS at every junction of the tap tree pulls it down.
.option gmin=1e-18 abstol=1e-15

* ---------------------------------------------------------------- supplies
vpix    vdd_pix    0 {vdd}
vperiph vdd_periph 0 {vdd_periph}
veh     veh        0 0.15

* ---------------------------------------------------------------- bias and threshold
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

* ---------------------------------------------------------------- controls
* Reset for 8 us with the line precharge inside it, as the controller does.
vreset_drive     reset_drive     0 pwl(0 0 1u 0 1.02u {vdd_periph} 9u {vdd_periph} 9.02u 0)
rreset           reset_drive     reset 1k
vprecharge_drive precharge_drive 0 pwl(0 0 3u 0 3.02u {vdd_periph} 7u {vdd_periph} 7.02u 0)
rprecharge       precharge_drive precharge 1k

* ---------------------------------------------------------------- hold
ehold   hold_level 0 vth 0 1
vmargin hold_top hold_level {margin}
vhold   hold_gate 0 pwl(0 0 10u 0 10.02u {hold * vdd_periph} {t_release} {hold * vdd_periph} {t_release + 20n} 0)
shold   pd_k hold_top hold_gate 0 hold_switch
.model hold_switch sw vt={vdd_periph / 2} vh=0.1 ron=1k roff=1e18

* ---------------------------------------------------------------- request lines
xpull_row   vdd_pix 0 row_n precharge pullup
xshift_row  vdd_pix vdd_periph 0 row_n req_row level_shifter
cabsent_row row_n 0 0.7p
cwire_row   row_n 0 5f

xpull_col   vdd_pix 0 col_n precharge pullup
xshift_col  vdd_pix vdd_periph 0 col_n req_col level_shifter
cabsent_col col_n 0 0.7p
cwire_col   col_n 0 65f
cinput_col  req_col 0 5f

* ---------------------------------------------------------------- pixel
xdiode pd_k pd_a photodiode iph={iph}
xpix vdd_pix vdd_periph 0 veh pd_k pd_a vth vbn vbp vsp vcl reset ack_row 0 0 row_n col_n pixel

* ---------------------------------------------------------------- run
* A request output can rise at power-up, before the first precharge, so
* the run stops on the awaited request only after the reset pulse. The
* comparator can trip a little above the line, so the run also waits for
* V_n to cross it.
brow_late row_late 0 v = v(req_row) * u(time - 12e-6) * u(v(vth) - v(pd_k))
bcol_late col_late 0 v = v(req_col) * u(time - 12e-6) * u(v(vth) - v(pd_k))

.control
save v(pd_k) v(vth) v(reset) v(row_n) v(req_row) v(req_col) v(ack_row) v(vsp) v(row_late) v(col_late)
let top = 0.95 * supply_periph
if grant > 0
  stop when v(col_late) > $&top
else
  stop when v(row_late) > $&top
end
tran $&t_step $&t_stop 0 $&t_max
let half_periph = supply_periph / 2
let line_start = 0.9 * supply_pix
meas tran t_reset when v(reset)=$&half_periph fall=1
meas tran t_cross when v(pd_k)=v(vth) fall=1 td=10u
meas tran t_line  when v(row_n)=$&line_start fall=1 td=10u
meas tran t_row   when v(req_row)=$&half_periph rise=1 td=10u
meas tran v_vsp   avg v(vsp) from=10u to=$&t_cross
meas tran v_line  avg v(vth) from=10u to=$&t_cross
if grant > 0
  meas tran t_ack when v(ack_row)=$&half_periph rise=1 td=10u
  meas tran t_col when v(req_col)=$&half_periph rise=1 td=10u
end
.endc
