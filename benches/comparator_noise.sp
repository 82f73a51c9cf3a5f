* comparator_noise.sp    pixel comparator noise at its balance point

*---------------------------------------------------------------- Options
* Nodes of the first stage carry tens of picoamperes, so the default gmin
* of 1 pS at every junction would move its operating point.
.option gmin=1e-18 abstol=1e-16 reltol=1e-4

* Most ops here converge only by dynamic gmin stepping, which starts from
* 1e-2/gminfactor on every node. The default factor starts at 1 mS, which
* discharges the mode latch and lets it settle in either state. At 1 uS
* the latch's gates hold the state given by its nodeset.
.option gminfactor=1e4

*---------------------------------------------------------------- Parameters
.param vdd=0.45 vdd_periph=1.8 v_eh=0.15
.param r_drive=1k t_edge=20n
.param sensing_level=0 locked_level={vdd_periph}
.param hold_level={vdd_periph} hold_n_level=0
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
vreset_drive reset_drive 0 pwl(0 0 1u 0 {1u+t_edge} {vdd_periph} 5u {vdd_periph} {5u+t_edge} 0)
rreset       reset_drive reset {r_drive}

*---------------------------------------------------------------- Mode latch
* With reset low the mode latch has two stable states and a metastable one,
* and every op solves from scratch. The transient starts from the locked
* levels below, and its reset pulse must clear the latch. The state that
* the pulse leaves is then written into these levels for every later op.
.nodeset v(xpix.sensing)={sensing_level} v(xpix.locked)={locked_level}
+        v(xpix.hold)={hold_level}       v(xpix.hold_n)={hold_n_level}

*---------------------------------------------------------------- DUT
xpix vdd_pix vdd_periph 0 veh pd_k pd_a vth vbn vbp vsp vcl reset vdd_periph 0 0
+    vdd_pix vdd_pix pixel

*---------------------------------------------------------------- Control
* .noise linearises the comparator at one operating point, so the figure
* is an estimate.
* The balance point, where out2 sits halfway up its swing to vsp, is found
* by bisection over 60 mV either side of the threshold, several sigma of
* the offset. Every op of the search must find the latch in sensing.
.control
* The transient operating point, the last fallback of op, stops after
* 10 us whether or not the circuit has settled, so it is switched off.
optran 1 1 1 0 10u 0

* reset pulse
tran 20n 30u
let last = length(time) - 1
let sensing_end = v(xpix.sensing)[last]
let locked_end  = v(xpix.locked)[last]
let hold_end    = v(xpix.hold)[last]
let hold_n_end  = v(xpix.hold_n)[last]
alterparam sensing_level = $&sensing_end
alterparam locked_level  = $&locked_end
alterparam hold_level    = $&hold_end
alterparam hold_n_level  = $&hold_n_end
reset

* window edges
op
let target = v(vsp) / 2
set target = "$&target"
let level = v(xpix.sensing) / v(vdd_periph)
set lowest = "$&level"
let bound = v_threshold - 0.06
set low = "$&bound"
let bound = v_threshold + 0.06
set high = "$&bound"

alter vn_source dc = $low
op
set out_low = "$&v(xpix.out2)"
let level = v(xpix.sensing) / v(vdd_periph)
if level lt $lowest
  set lowest = "$&level"
end

alter vn_source dc = $high
op
set out_high = "$&v(xpix.out2)"
let level = v(xpix.sensing) / v(vdd_periph)
if level lt $lowest
  set lowest = "$&level"
end

* bisection
repeat 20
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alter vn_source dc = $middle
  op
  let level = v(xpix.sensing) / v(vdd_periph)
  if level lt $lowest
    set lowest = "$&level"
  end
  if v(xpix.out2) > $target
    set low = "$middle"
  else
    set high = "$middle"
  end
end

* balance point
let middle = ($low + $high) / 2
set middle = "$&middle"
alter vn_source dc = $middle
op
set out_mid = "$&v(xpix.out2)"
let level = v(xpix.sensing) / v(vdd_periph)
if level lt $lowest
  set lowest = "$&level"
end

* The DC gain comes from an AC run at 1 mHz, which matches tf to six
* digits. tf in ngspice-45 crashes on any deck with a .nodeset.
ac lin 1 1m 1m
let gain = abs(v(xpix.out2))
set gain = "$&gain"

noise v(xpix.out2) vn_source dec 20 1 10meg
let gain_dc   = $gain
let noise_mv  = onoise_total / gain_dc * 1e3
let offset_mv = ($middle - v_threshold) * 1e3
let bracketed = ($out_low gt $target) and ($out_high lt $target)
let centred   = abs($out_mid - $target) lt 0.5 * $target
let latched   = $lowest gt 0.9
if bracketed and centred and latched
  print noise_mv offset_mv gain_dc
else
  echo no balance point within 60 mV of the threshold, or the latch left sensing
  echo out2 $out_low and $out_high at the window edges, $out_mid at the middle, target $target, lowest sensing level $lowest
end
.endc

.end
