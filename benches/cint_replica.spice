* ----------------------------------------------------------------
* cint_replica.spice    replica pixel for the measure of C_int
* ----------------------------------------------------------------
* The integrating node sits near mid-swing and is ramped up by 20 mV over
* 100 us and back down over the next 100 us. Leakage is the same on both
* ramps, so C_int = (I_down - I_up) / (2 dV/dt) from the current into vcint.
* An AC run would need a second operating point of the whole column, which
* does not converge in every mismatch sample. The replica is reset for its
* first 5 us, so its latch sits in sensing mode with the reset switch off
* during the ramps, and its tail and load are biased by a mirror and a
* load_bias of its own.

iref_rep    vdd_periph iref_rep 0.8n
xmirror_rep vss iref_rep tail_code2 tail_code1 tail_code0 vbn_rep tail_mirror
xbias_rep   vdd_pix vdd_periph vss vth vbn_rep vbp_rep vsp_rep vcl_rep load_bias
xpd_rep     pd_k_rep pd_a_rep photodiode iph=0
vrep_reset  rep_reset_drive 0 pwl(0 {vdd_periph} 5u {vdd_periph} 5.005u 0)
rrep_reset  rep_reset_drive rep_reset 50
xrep        vdd_pix vdd_periph vss veh pd_k_rep pd_a_rep vth vbn_rep vbp_rep vsp_rep vcl_rep
+           rep_reset vss vss vss vdd_pix vdd_pix pixel
vcint       pd_k_rep 0 pwl(0 {0.78*vdd} 100u {0.78*vdd} 200u {0.78*vdd+20m} 300u {0.78*vdd})
.csparam cint_slope=200
