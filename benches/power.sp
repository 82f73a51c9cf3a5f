* power.sp    pixel-supply power, reset charge and threshold line, all 16 pixels sensing

*---------------------------------------------------------------- Parameters
* At 50 pA the first pixel fires after about 4 ms, so the window below sees
* every pixel sensing and none firing. The controller locks every pixel at
* power-up, which kicks the threshold line by tens of millivolts, so the
* frame starts 1 ms later, once the line has recovered as it would in the
* power-up hold.
.param vdd=0.45 vdd_periph=1.8 v_eh=0.15
.param iph0=50p  iph1=50p  iph2=50p  iph3=50p  iph4=50p  iph5=50p  iph6=50p  iph7=50p
.param iph8=50p  iph9=50p  iph10=50p iph11=50p iph12=50p iph13=50p iph14=50p iph15=50p
.param t_start=1m t_hold=1.06m
.csparam half_periph={vdd_periph/2}

*---------------------------------------------------------------- DUT
.include $ROOT/benches/column_rig.spice

* Trapezoidal integration rings on the current of an ideal supply whose
* node carries capacitors only, by tens of microamps from point to point
* after each edge, so the current and charge figures use Gear.
.option method=gear

*---------------------------------------------------------------- Control
.control
set num_threads=1
save v(reset) v(vdd_pix) i(vpix) i(vperiph) v(vth) v(xcol.tap)
tran 0.5u 2.3m 0 1u
meas tran t_reset when v(reset)=$&half_periph rise=1
meas tran t_frame when v(reset)=$&half_periph fall=1

* idle current and power, no pixel firing
let t_from = t_frame + 200u
let t_to   = t_frame + 1.2m
meas tran i_pix avg i(vpix) from=$&t_from to=$&t_to
meas tran v_pix avg v(vdd_pix) from=$&t_from to=$&t_to
let pixel_supply_nw = -i_pix * v_pix * 1e9
let idle_pix_na = -i_pix * 1e9

* idle peripheral current, for the datasheet
* All of vdd_periph: load_bias, the pixels' latches and drivers, the level
* shifters and the bench's kit buffers around the controller.
meas tran i_periph avg i(vperiph) from=$&t_from to=$&t_to
let idle_periph_na = -i_periph * 1e9

* charge per reset, each pixel
* Taken over the reset pulse, less the idle current. Every integrating node
* starts at ground (locked before the frame), so this holds the full C_int
* recharge and a sixteenth of the line precharge, as well as any path from
* vdd_pix to ground during reset.
let t_reset_end = t_frame + 2u
meas tran q_reset integ i(vpix) from=$&t_reset to=$&t_reset_end
let reset_charge_pc = -(q_reset - i_pix * (t_reset_end - t_reset)) / 16 * 1e12
* The current while reset is held is taken before the lines are precharged.
let t_held = t_reset + 2u
let t_held_end = t_frame - 3u
meas tran i_reset avg i(vpix) from=$&t_held to=$&t_held_end
let reset_current_na = -(i_reset - i_pix) / 16 * 1e9

* threshold line at a 5 nA crossing
* A 5 nA pixel crosses about 40 us after reset release. Its error is the
* line's distance from its settled value then, over the swing.
meas tran v_tap avg v(xcol.tap) from=$&t_from to=$&t_to
meas tran vth_settled avg v(vth) from=$&t_from to=$&t_to
let t_cross = t_frame + 40u
meas tran vth_cross find v(vth) at=$&t_cross
let vth_error_pct = 100 * abs(vth_cross - vth_settled) / (v_pix - v_tap)
let vth_error_mv = 1000 * (vth_cross - vth_settled)
let vth_late_mv = 1000 * (vth_settled - v_tap)

print pixel_supply_nw idle_pix_na idle_periph_na
print reset_charge_pc reset_current_na
print vth_error_pct vth_error_mv vth_late_mv
.endc

.end
