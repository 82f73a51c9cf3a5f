* uniform.sp    whole column and controller under a uniform 500 pA

*---------------------------------------------------------------- Parameters
.param vdd=0.45 vdd_periph=1.8 v_eh=0.15
.param iph0=500p  iph1=500p  iph2=500p  iph3=500p  iph4=500p  iph5=500p  iph6=500p  iph7=500p
.param iph8=500p  iph9=500p  iph10=500p iph11=500p iph12=500p iph13=500p iph14=500p iph15=500p
* The frame starts 1 ms after power-up, once the threshold line has
* recovered from the power-up lock, as it does in the controller's hold.
.param t_start=1m t_hold=1.06m t_stop=1.75m frame_length=0.7m
.csparam t_stop={t_stop} frame_length={frame_length} half_periph={vdd_periph/2}
.csparam t_step=0.2u t_max=1u
.csparam write_frame=0

*---------------------------------------------------------------- DUT
.include $ROOT/benches/column_rig.spice
.include $ROOT/benches/cint_replica.spice
.include $ROOT/benches/frame_control.spice

.end
