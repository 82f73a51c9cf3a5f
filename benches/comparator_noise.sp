* comparator_noise.sp    pixel comparator noise at its balance point

*---------------------------------------------------------------- Parameters
.param vdd=0.45 vdd_periph=1.8 v_eh=0.15
.param v_threshold={vdd*53/96}
.csparam v_threshold={v_threshold} half_pix={vdd/2}

*---------------------------------------------------------------- Supplies
vpix    vdd_pix    0 {vdd}
vperiph vdd_periph 0 {vdd_periph}
veh     veh        0 {v_eh}

*---------------------------------------------------------------- Bias
iref    vdd_periph iref 0.8n
xmirror 0 iref 0 vdd_periph vdd_periph vbn tail_mirror

*---------------------------------------------------------------- Inputs
* Both comparator inputs come from quiet sources, so the figure is the
* comparator alone. ack_row is held high, which holds the regeneration off
* and leaves a continuous transfer curve.
vth_source vth  0 {v_threshold}
vn_source  pd_k 0 dc {v_threshold} ac 1

*---------------------------------------------------------------- DUT
xpix vdd_pix vdd_periph 0 veh pd_k pd_a vth vbn 0 vdd_periph 0 0
+    vdd_pix vdd_pix pixel

* The mode latch is bistable at DC and .nodeset crashes ngspice on this
* netlist, so a pull-up on the latch's sensing node fixes the mode.
rmode vdd_periph xpix.sensing 1k

*---------------------------------------------------------------- Control
* .noise linearises the comparator at one operating point, so the figure is
* an estimate of its noise, not a transient measurement. The balance point,
* where the inverter output sits at half the pixel supply, is found by
* bisection on V_n.
.control
let low  = v_threshold - 0.03
let high = v_threshold + 0.03
set low  = "$&low"
set high = "$&high"
repeat 18
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vn_source dc = $middle
  op
  if v(xpix.out2) > half_pix
    set low = "$middle"
  else
    set high = "$middle"
  end
end
set sensing = "$&v(xpix.sensing)"

tf v(xpix.out2) vn_source
set gain = "$&transfer_function"

noise v(xpix.out2) vn_source dec 20 1 10meg
let gain_dc    = abs($gain)
let noise_mv   = onoise_total / gain_dc * 1e3
let offset_mv  = ($middle - v_threshold) * 1e3
if $sensing > 0.9
  print noise_mv offset_mv gain_dc
else
  echo the pixel latch came up locked, so the comparator is off
end
.endc

.end
