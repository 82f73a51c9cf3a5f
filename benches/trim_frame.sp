* trim_frame.sp    whole column at the trim code, uniform 500 pA

*---------------------------------------------------------------- Parameters
* trim.py sets trim_code to the code that the search found. The frame
* starts 1 ms after power-up, as in the uniform bench, and the run stops once
* the controller has read out every row; t_stop only bounds it.
.param v_eh=0.15
.param iph0=500p  iph1=500p  iph2=500p  iph3=500p  iph4=500p  iph5=500p  iph6=500p  iph7=500p
.param iph8=500p  iph9=500p  iph10=500p iph11=500p iph12=500p iph13=500p iph14=500p iph15=500p
.param t_start=1m t_hold=1.06m t_stop=2.5m
.csparam t_stop={t_stop} frame_length={t_stop - t_hold} half_periph={vdd_periph/2}
.csparam t_step=0.2u t_max=1u
.csparam write_frame=0 readout=0

*---------------------------------------------------------------- DUT
.include $ROOT/benches/column_rig.spice
.include $ROOT/benches/cint_replica.spice

* As in the search, the controller's outputs reach the column 1.1 us after
* the clock edge, longer than the 1 us maximum step. With the rig's 1 ns,
* steps that ngspice rejected during the readout held output changes
* ("XSPICE time is behind vtime"). The count is then about one above T_int,
* as in the search.
.param fuse_code={trim_code} cosim_delay=1.1u

*---------------------------------------------------------------- Frame end
* frame_control.spice stops the run where fired_all rises. Here it rises
* with frame_done, once every row's event has been logged, and the
* controller's reset clears it as the frame starts.
apull_high frame_high pull_high
.model pull_high d_pullup
aframe_over frame_high frame_done_d null reset_d frame_over_d null frame_latch
.model frame_latch d_dff
abridge_over [frame_over_d] [fired_all] bridge_out

.control
set num_threads=1
save v(vth_code3) v(vth_code2) v(vth_code1) v(vth_code0)
.endc

.include $ROOT/benches/frame_control.spice

*---------------------------------------------------------------- Applied code
* The controller's vth_code lines as the frame starts, to show that the
* fuse sources carried the code.
.control
foreach bit 3 2 1 0
  meas tran vth_bit$bit find v(vth_code$bit) at=$&t_frame
end
.endc

.end
