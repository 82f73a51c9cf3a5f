* uniform.sp    whole column and controller under a uniform 500 pA

*---------------------------------------------------------------- Parameters
.param vdd=0.45 vdd_periph=1.8 v_eh=0.15
.param iph0=500p  iph1=500p  iph2=500p  iph3=500p  iph4=500p  iph5=500p  iph6=500p  iph7=500p
.param iph8=500p  iph9=500p  iph10=500p iph11=500p iph12=500p iph13=500p iph14=500p iph15=500p
* The frame starts 1 ms after power-up, once the threshold line has
* recovered from the power-up lock, as it does in the controller's hold.
.param t_start=1m t_hold=1.06m t_stop=1.75m frame_length=0.7m
.csparam t_stop={t_stop} frame_length={frame_length} half_periph={vdd_periph/2}
* Events are not judged here, so the maximum step is left to the clock and
* the error control (5 us against the column bench's 1 us).
.csparam t_step=0.2u t_max=5u
.csparam write_frame=0 readout=0

*---------------------------------------------------------------- DUT
.include $ROOT/benches/column_rig.spice
.include $ROOT/benches/cint_replica.spice
.include $ROOT/benches/frame_control.spice

*---------------------------------------------------------------- Last firing
* Each row request charges a holder that keeps its peak. FPN needs the frame
* only up to the last firing, so the run stops once every holder is up; the
* column bench covers the readout. The holders are closed and cleared until
* the start pulse ends, because the request lines settle from the operating
* point.
vclear hold_clear 0 pwl(0 1 {t_hold} 1 {t_hold+1u} 0)
.model clear_switch sw vt=0.5 vh=0.1 ron=1k roff=1e15
bhold0  hold_in0  0 v = v(req_row0) * (1 - v(hold_clear))
dhold0  hold_in0  held0  peak_hold
chold0  held0  0 1p
shold0  held0  0 hold_clear 0 clear_switch
bhold1  hold_in1  0 v = v(req_row1) * (1 - v(hold_clear))
dhold1  hold_in1  held1  peak_hold
chold1  held1  0 1p
shold1  held1  0 hold_clear 0 clear_switch
bhold2  hold_in2  0 v = v(req_row2) * (1 - v(hold_clear))
dhold2  hold_in2  held2  peak_hold
chold2  held2  0 1p
shold2  held2  0 hold_clear 0 clear_switch
bhold3  hold_in3  0 v = v(req_row3) * (1 - v(hold_clear))
dhold3  hold_in3  held3  peak_hold
chold3  held3  0 1p
shold3  held3  0 hold_clear 0 clear_switch
bhold4  hold_in4  0 v = v(req_row4) * (1 - v(hold_clear))
dhold4  hold_in4  held4  peak_hold
chold4  held4  0 1p
shold4  held4  0 hold_clear 0 clear_switch
bhold5  hold_in5  0 v = v(req_row5) * (1 - v(hold_clear))
dhold5  hold_in5  held5  peak_hold
chold5  held5  0 1p
shold5  held5  0 hold_clear 0 clear_switch
bhold6  hold_in6  0 v = v(req_row6) * (1 - v(hold_clear))
dhold6  hold_in6  held6  peak_hold
chold6  held6  0 1p
shold6  held6  0 hold_clear 0 clear_switch
bhold7  hold_in7  0 v = v(req_row7) * (1 - v(hold_clear))
dhold7  hold_in7  held7  peak_hold
chold7  held7  0 1p
shold7  held7  0 hold_clear 0 clear_switch
bhold8  hold_in8  0 v = v(req_row8) * (1 - v(hold_clear))
dhold8  hold_in8  held8  peak_hold
chold8  held8  0 1p
shold8  held8  0 hold_clear 0 clear_switch
bhold9  hold_in9  0 v = v(req_row9) * (1 - v(hold_clear))
dhold9  hold_in9  held9  peak_hold
chold9  held9  0 1p
shold9  held9  0 hold_clear 0 clear_switch
bhold10 hold_in10 0 v = v(req_row10) * (1 - v(hold_clear))
dhold10 hold_in10 held10 peak_hold
chold10 held10 0 1p
shold10 held10 0 hold_clear 0 clear_switch
bhold11 hold_in11 0 v = v(req_row11) * (1 - v(hold_clear))
dhold11 hold_in11 held11 peak_hold
chold11 held11 0 1p
shold11 held11 0 hold_clear 0 clear_switch
bhold12 hold_in12 0 v = v(req_row12) * (1 - v(hold_clear))
dhold12 hold_in12 held12 peak_hold
chold12 held12 0 1p
shold12 held12 0 hold_clear 0 clear_switch
bhold13 hold_in13 0 v = v(req_row13) * (1 - v(hold_clear))
dhold13 hold_in13 held13 peak_hold
chold13 held13 0 1p
shold13 held13 0 hold_clear 0 clear_switch
bhold14 hold_in14 0 v = v(req_row14) * (1 - v(hold_clear))
dhold14 hold_in14 held14 peak_hold
chold14 held14 0 1p
shold14 held14 0 hold_clear 0 clear_switch
bhold15 hold_in15 0 v = v(req_row15) * (1 - v(hold_clear))
dhold15 hold_in15 held15 peak_hold
chold15 held15 0 1p
shold15 held15 0 hold_clear 0 clear_switch
.model peak_hold d is=1e-15
bfired fired_all 0 v = min(min(min(min(v(held0), v(held1)), min(v(held2), v(held3))), min(min(v(held4), v(held5)), min(v(held6), v(held7)))),
+ min(min(min(v(held8), v(held9)), min(v(held10), v(held11))), min(min(v(held12), v(held13)), min(v(held14), v(held15)))))

.end
