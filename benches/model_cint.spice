* ----------------------------------------------------------------
* model_cint.spice    C_int and leakage of the integrating node
* ----------------------------------------------------------------

* A replica pixel is reset for its first 5 us, so its latch senses with the
* reset switch off. Its integrating node is then held by vcint at
* mid-swing, where the current into vcint is the leakage, and ramped up by
* 20 mV over 100 us and back. Leakage is the same on both ramps, so
* C_int = (I_down - I_up) / (2 dV/dt). The photodiode stays on the node
* with no light, so its junction and dark current count.

.option gmin=1e-15 abstol=1e-15

* ---------------------------------------------------------------- supplies and bias
vpix    vdd_pix    0 {vdd}
vperiph vdd_periph 0 {vdd_periph}
veh     veh        0 0.15
iref    vdd_periph iref 0.8n
xmirror 0 iref 0 vdd_periph vdd_periph vbn tail_mirror
xladder vdd_pix vdd_periph 0 vdd_periph 0 0 0 tap vth_ladder
xbuffer vdd_periph 0 vbn tap vth vth_buffer
xbias   vdd_pix vdd_periph 0 vth vbn vbp vsp vcl load_bias
cwire_vth vth 0 65f
cwire_vbp vbp 0 65f
cwire_vsp vsp 0 65f
cwire_vcl vcl 0 65f

* ---------------------------------------------------------------- replica
vreset_drive reset_drive 0 pwl(0 {vdd_periph} 5u {vdd_periph} 5.02u 0)
rreset       reset_drive reset 1k
xdiode pd_k pd_a photodiode iph=0
xpix   vdd_pix vdd_periph 0 veh pd_k pd_a vth vbn vbp vsp vcl reset 0 0 0 vdd_pix vdd_pix pixel
vcint  pd_k 0 pwl(0 {v_mid} 300u {v_mid} 400u {v_mid+20m} 500u {v_mid})

.control
save i(vcint)
tran 0.2u 500u 0 2u
meas tran i_flat avg i(vcint) from=200u to=300u
meas tran i_up   avg i(vcint) from=320u to=380u
meas tran i_down avg i(vcint) from=420u to=480u
let c_int   = (i_down - i_up) / (2 * 200)
let leakage = -i_flat
print c_int leakage
.endc
