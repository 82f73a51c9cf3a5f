* ----------------------------------------------------------------
* cint_replica.spice    replica pixel for the AC measure of C_int
* ----------------------------------------------------------------
* The integrating node is held at mid-swing and driven with 1 V AC, so
* C_int = -Im(i(vcint)) / (2 pi f). The replica is reset, so its latch sits
* in sensing mode, and its tail is biased by a mirror of its own.

iref_rep    vdd_periph iref_rep 0.8n
xmirror_rep vss iref_rep tail_code2 tail_code1 tail_code0 vbn_rep tail_mirror
xpd_rep     pd_k_rep pd_a_rep photodiode iph=0
xrep        vdd_pix vdd_periph vss veh pd_k_rep pd_a_rep vth vbn_rep
+           vdd_periph vss vss vss vdd_pix vdd_pix pixel
vcint       pd_k_rep 0 dc {0.78*vdd} ac 1
