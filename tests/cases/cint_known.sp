* cint_known.sp    known capacitor on the C_int ramp
* ----------------------------------------------------------------
* The test appends the replica's ramp source and the frame deck's C_int
* measure. 10 Gohm of leakage draws 35 pA against 200 pA of ramp current.
.param vdd=0.45
c_known pd_k_rep 0 1p
r_leak  pd_k_rep 0 10g
