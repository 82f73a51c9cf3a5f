* fused_frame.sp    whole column at the trim code, 50 pA to 5 nA

*---------------------------------------------------------------- Parameters
* trim.py sets trim_code to the code that the search found, which a part
* keeps fused in every frame. The photocurrents are the column bench's: 16
* log-spaced from 50 pA to 5 nA, shuffled over the rows, row 6 at 500 pA.
* The frame starts 1 ms after power-up, as in the column bench, and the run
* stops once the controller has read out every row; t_stop only bounds it.
.param v_eh=0.15
.param iph0=7.924e-10  iph1=9.239e-11  iph2=3.678e-09  iph3=2.321e-10
.param iph4=1.464e-09  iph5=5.000e-11  iph6=5.000e-10  iph7=2.706e-09
.param iph8=1.256e-10  iph9=5.000e-09  iph10=3.155e-10 iph11=6.797e-11
.param iph12=1.077e-09 iph13=1.707e-10 iph14=1.991e-09 iph15=5.830e-10
.param t_start=1m t_hold=1.06m t_stop=7.1m
.csparam t_stop={t_stop} frame_length={t_stop - t_hold} half_periph={vdd_periph/2}
.csparam t_step=0.2u t_max=1u
.csparam write_frame=0 readout=0

*---------------------------------------------------------------- DUT
.include $ROOT/benches/column_rig.spice
.include $ROOT/benches/cint_replica.spice

* The controller's outputs reach the column 1.1 us after the clock edge, as
* in the trim search and its frame.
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
