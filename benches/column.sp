* column.sp    whole column and controller, one frame, 50 pA to 5 nA

*---------------------------------------------------------------- Parameters
* 16 photocurrents log-spaced from 50 pA to 5 nA, shuffled over the rows so
* that firing order is not row order. Row 6 carries exactly 500 pA in place
* of 428.8 pA, because the T_int row ends there.
.param vdd=0.45 vdd_periph=1.8 v_eh=0.15
.param iph0=7.924e-10  iph1=9.239e-11  iph2=3.678e-09  iph3=2.321e-10
.param iph4=1.464e-09  iph5=5.000e-11  iph6=5.000e-10  iph7=2.706e-09
.param iph8=1.256e-10  iph9=5.000e-09  iph10=3.155e-10 iph11=6.797e-11
.param iph12=1.077e-09 iph13=1.707e-10 iph14=1.991e-09 iph15=5.830e-10
* The controller locks every pixel at power-up, which kicks the threshold
* line by tens of millivolts, so the frame starts 1 ms later, once the line
* has recovered as it would in the power-up hold.
.param t_start=1m t_hold=1.06m t_stop=7.1m frame_length=6m
.csparam t_stop={t_stop} frame_length={frame_length} half_periph={vdd_periph/2}
.csparam t_step=0.2u t_max=1u
.csparam write_frame=1 readout=1

*---------------------------------------------------------------- DUT
.include $ROOT/benches/column_rig.spice
.include $ROOT/benches/cint_replica.spice
.include $ROOT/benches/frame_control.spice

.end
