* comparator_noise.sp    pixel comparator noise at its balance point

*---------------------------------------------------------------- Options
* Nodes of the first stage carry tens of picoamperes, so the default gmin
* of 1 pS at every junction would move its operating point.
.option gmin=1e-18 abstol=1e-16 reltol=1e-4

*---------------------------------------------------------------- Parameters
.param vdd=0.45 vdd_periph=1.8 v_eh=0.15
.param r_drive=1k t_edge=20n v_rest=0.3
.param v_threshold={vdd*53/96}
.csparam v_threshold={v_threshold}

*---------------------------------------------------------------- Supplies
vpix    vdd_pix    0 {vdd}
vperiph vdd_periph 0 {vdd_periph}
veh     veh        0 {v_eh}

*---------------------------------------------------------------- Bias
iref    vdd_periph iref 0.8n
xmirror 0 iref 0 vdd_periph vdd_periph vbn tail_mirror
xbias   vdd_pix vdd_periph 0 vth vbn vbp vsp vcl load_bias

*---------------------------------------------------------------- Inputs
* Both comparator inputs come from quiet sources, so the figure is the
* comparator alone. ack_row is held high, which holds the regeneration off
* and leaves a continuous transfer curve.
vth_source vth  0 {v_threshold}
vn_source  pd_k 0 dc {v_threshold} ac 1

*---------------------------------------------------------------- Controls
* One reset pulse clears the mode latch into sensing. Between pulses reset
* rests at 0.3 V, under the switching point of every gate it drives, which
* leaves the bistable latch one DC solution, the one that the pulse set.
vreset_drive reset_drive 0 pwl(0 {v_rest} 1u {v_rest} {1u+t_edge} {vdd_periph} 5u {vdd_periph} {5u+t_edge} {v_rest})
rreset       reset_drive reset {r_drive}

*---------------------------------------------------------------- DUT
xpix vdd_pix vdd_periph 0 veh pd_k pd_a vth vbn vbp vsp vcl reset vdd_periph 0 0
+    vdd_pix vdd_pix pixel

*---------------------------------------------------------------- Control
* .noise linearises the comparator at one operating point, so the figure
* is an estimate.
* The balance point, where out2 sits halfway up its swing to vsp, is found
* by bisection over 60 mV either side of the threshold, several sigma of
* the offset.
.control
tran 20n 30u
op
let target = v(vsp) / 2
set target = "$&target"
let bound = v_threshold - 0.06
set low = "$&bound"
let bound = v_threshold + 0.06
set high = "$&bound"

alter vn_source dc = $low
op
set out_low = "$&v(xpix.out2)"
alter vn_source dc = $high
op
set out_high = "$&v(xpix.out2)"

repeat 20
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vn_source dc = $middle
  op
  if v(xpix.out2) > $target
    set low = "$middle"
  else
    set high = "$middle"
  end
end
let middle = ($low + $high) / 2
set middle = "$&middle"
alter vn_source dc = $middle
op
set out_mid = "$&v(xpix.out2)"
let sensing = v(xpix.sensing) / v(vdd_periph)
set sensing = "$&sensing"

tf v(xpix.out2) vn_source
set gain = "$&transfer_function"

noise v(xpix.out2) vn_source dec 20 1 10meg
let gain_dc   = abs($gain)
let noise_mv  = onoise_total / gain_dc * 1e3
let offset_mv = ($middle - v_threshold) * 1e3
let bracketed = ($out_low gt $target) and ($out_high lt $target)
let centred   = abs($out_mid - $target) lt 0.5 * $target
let latched   = $sensing gt 0.9
if bracketed and centred and latched
  print noise_mv offset_mv gain_dc
else
  echo no balance point within 60 mV of the threshold, or the latch left sensing
  echo out2 $out_low and $out_high at the window edges, $out_mid at the middle, target $target, sensing $sensing
end
.endc

.end
