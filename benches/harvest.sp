* harvest.sp    locked pixel delivering photocurrent into V_EH

*---------------------------------------------------------------- Options
* At slow the ladder tap is a source of about 45 Gohm carrying 2 pA, so the
* default gmin of 1 pS at every junction of the tap tree pulls it down.
.option gmin=1e-18 abstol=1e-15

*---------------------------------------------------------------- Parameters
.param vdd=0.45 vdd_periph=1.8 v_eh=0.15 iph=1n
.param r_drive=1k t_edge=20n
.csparam iph={iph}

*---------------------------------------------------------------- Include
.include $ROOT/spice/photodiode.spice

*---------------------------------------------------------------- Supplies
vpix    vdd_pix    0 {vdd}
vperiph vdd_periph 0 {vdd_periph}
veh     veh        0 {v_eh}

*---------------------------------------------------------------- Bias
* Tail code 3 and threshold code 8, as in normal frames.
iref    vdd_periph iref 0.8n
xmirror 0 iref 0 vdd_periph vdd_periph vbn tail_mirror
xladder vdd_pix vdd_periph 0 vdd_periph 0 0 0 tap vth_ladder
xbias   vdd_pix vdd_periph 0 tap vbn vbp vsp vcl load_bias

*---------------------------------------------------------------- Controls
* Reset clears both latches, then one lock pulse on row and column sets
* the harvesting pixel. The sensing pixel sees the reset alone.
vreset_drive reset_drive 0 pwl(0 0 1u 0 {1u+t_edge} {vdd_periph} 9u {vdd_periph} {9u+t_edge} 0)
rreset       reset_drive reset {r_drive}
vlock_drive  lock_drive  0 pwl(0 0 12u 0 {12u+t_edge} {vdd_periph} 14u {vdd_periph} {14u+t_edge} 0)
rlock_row    lock_drive  lock_row {r_drive}
rlock_col    lock_drive  lock_col {r_drive}

*---------------------------------------------------------------- DUT
xdiode pd_k pd_a photodiode iph={iph}
xpix vdd_pix vdd_periph 0 veh pd_k pd_a tap vbn vbp vsp vcl reset 0 lock_row lock_col
+    vdd_pix vdd_pix pixel

*---------------------------------------------------------------- Leakage pixel
* A second pixel stays sensing with V_n held at mid-swing. The current in
* vsense is then the leakage of everything on V_n, and the current in
* vpix_sense is the sensing supply current.
vpix_sense vdd_pix_sense 0 {vdd}
vsense     vn_sense      0 {vdd - 0.1}
xsense vdd_pix_sense vdd_periph 0 veh vn_sense anode_sense tap vbn vbp vsp vcl reset 0 0 0
+      vdd_pix_sense vdd_pix_sense pixel

*---------------------------------------------------------------- Control
.control
save i(veh) i(vsense) i(vpix_sense) v(xpix.locked) v(pd_k) v(pd_a)
tran 20n 100u
meas tran i_eh     avg i(veh)        from=60u to=100u
meas tran i_vn     avg i(vsense)     from=60u to=100u
meas tran i_sense  avg i(vpix_sense) from=60u to=100u
let efficiency_pct = 100 * i_eh / iph
let leak_vn_pa = -i_vn * 1e12
let sense_supply_na = -i_sense * 1e9
print efficiency_pct leak_vn_pa sense_supply_na
.endc

.end
