* power.sp    pixel-supply power, all 16 pixels sensing

*---------------------------------------------------------------- Parameters
* At 50 pA the first pixel fires after about 4 ms, so the window below sees
* every pixel sensing and none firing.
.param vdd=0.45 vdd_periph=1.8 v_eh=0.15
.param iph0=50p  iph1=50p  iph2=50p  iph3=50p  iph4=50p  iph5=50p  iph6=50p  iph7=50p
.param iph8=50p  iph9=50p  iph10=50p iph11=50p iph12=50p iph13=50p iph14=50p iph15=50p
.param t_hold=60u
.csparam half_periph={vdd_periph/2}

*---------------------------------------------------------------- DUT
.include $ROOT/benches/column_rig.spice

*---------------------------------------------------------------- Control
.control
save v(reset) v(vdd_pix) i(vpix)
tran 0.2u 1.3m 0 1u
meas tran t_frame when v(reset)=$&half_periph fall=1
let t_from = t_frame + 200u
let t_to   = t_frame + 1.2m
meas tran i_pix avg i(vpix) from=$&t_from to=$&t_to
meas tran v_pix avg v(vdd_pix) from=$&t_from to=$&t_to
let pixel_supply_nw = -i_pix * v_pix * 1e9
print pixel_supply_nw
.endc

.end
