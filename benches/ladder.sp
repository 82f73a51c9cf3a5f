* ladder.sp    threshold ladder steps, settling and string current

*---------------------------------------------------------------- Options
* At slow the tap is a source of tens of gigaohms and the string carries
* 2 pA. The default gmin of 1 pS across each tap-tree junction pulls the tap
* down by a third, and the default abstol of 1 pA lets a transient stall
* millivolts short of the operating point, so both are cut.
.option gmin=1e-18 abstol=1e-16 reltol=1e-4 chgtol=1e-20

*---------------------------------------------------------------- Parameters
.param vdd=0.45 vdd_periph=1.8
.param r_drive=1k t_edge=10u
.csparam supply={vdd}
.csparam edge_end={1u+t_edge}
.csparam periph={vdd_periph}

*---------------------------------------------------------------- Supplies
* Ladder and buffer have their own sources, so the string current reads
* apart. Both ramp from zero for the power-up run and are held flat from
* .control for the code sweep.
vpix    vdd_pix    0 pwl(0 0 1u 0 {1u+t_edge} {vdd})
vbuf    vdd_buf    0 pwl(0 0 1u 0 {1u+t_edge} {vdd_periph})
vperiph vdd_periph 0 {vdd_periph}

*---------------------------------------------------------------- Bias
* Tail code 3.
iref    vdd_periph iref 0.8n
xmirror 0 iref 0 vdd_periph vdd_periph vbn tail_mirror

*---------------------------------------------------------------- Trim code
* Code 8 until .control steps it.
vcode3 code3_drive 0 pwl(0 {vdd_periph} 1 {vdd_periph})
vcode2 code2_drive 0 pwl(0 0 1 0)
vcode1 code1_drive 0 pwl(0 0 1 0)
vcode0 code0_drive 0 pwl(0 0 1 0)
rcode3 code3_drive code3 {r_drive}
rcode2 code2_drive code2 {r_drive}
rcode1 code1_drive code1 {r_drive}
rcode0 code0_drive code0 {r_drive}

*---------------------------------------------------------------- DUT
xladder vdd_pix vdd_periph 0 code3 code2 code1 code0 tap vth_ladder
xbuffer vdd_buf 0 vbn tap vth vth_buffer

* threshold line
cwire_vth  vth 0 65f
cgates_vth vth 0 0.4p

* tap impedance probe, AC only
iprobe 0 tap dc 0 ac 1

*---------------------------------------------------------------- Control
.control
set num_threads=1
set vs = "$&supply"
set vp = "$&periph"
set ve = "$&edge_end"
save v(tap) v(vth) i(vpix) i(vbuf)

* code sweep at a flat supply
alter @vpix[pwl] = [ 0 $vs 1 $vs ]
alter @vbuf[pwl] = [ 0 $vp 1 $vp ]
setplot const
let taps = vector(16)
let lines = vector(16)
let steps = vector(15)
let string_na = 0
let buffer_na = 0
let tap_gohm = 0
let settle_tap_us = 0
let settle_vth_us = 0
let end_error_pct = 0
let ramp_ms = 0
let settled = 0
let t_ramp = 0
let t_max = 0
let t_half = 0
let code_down_us = 0
let code_up_us = 0
let code = 0
while code < 16
  let bit0 = code - 2 * floor(code / 2)
  let bit1 = floor(code / 2) - 2 * floor(code / 4)
  let bit2 = floor(code / 4) - 2 * floor(code / 8)
  let bit3 = floor(code / 8)
  let level = bit0 * $vp
  set level = "$&level"
  alter @vcode0[pwl] = [ 0 $level 1 $level ]
  let level = bit1 * $vp
  set level = "$&level"
  alter @vcode1[pwl] = [ 0 $level 1 $level ]
  let level = bit2 * $vp
  set level = "$&level"
  alter @vcode2[pwl] = [ 0 $level 1 $level ]
  let level = bit3 * $vp
  set level = "$&level"
  alter @vcode3[pwl] = [ 0 $level 1 $level ]
  op
  let const.taps[const.code] = v(tap)
  let const.lines[const.code] = v(vth)
  if const.code = 8
    let const.string_na = -i(vpix) * 1e9
    let const.buffer_na = -i(vbuf) * 1e9
  end
  let const.code = const.code + 1
end

* tap impedance at code 8
alter @vcode0[pwl] = [ 0 0 1 0 ]
alter @vcode1[pwl] = [ 0 0 1 0 ]
alter @vcode2[pwl] = [ 0 0 1 0 ]
alter @vcode3[pwl] = [ 0 $vp 1 $vp ]
ac lin 1 1m 1m
let const.tap_gohm = mag(v(tap)) / 1e9

* power-up from a 10 us supply edge
* The string's time constant spans three to four decades over the corners,
* so the run starts at 2 ms and is repeated four times longer until the
* last tenth of it lies inside the band, up to 2 s.
alter @vpix[pwl] = [ 0 0 1u 0 $ve $vs ]
alter @vbuf[pwl] = [ 0 0 1u 0 $ve $vp ]
let const.ramp_ms = 2
let const.settled = 0
while const.settled = 0
  let const.t_ramp = const.ramp_ms * 1e-3
  let const.t_max = const.t_ramp / 2000
  let ramp_now = const.t_ramp
  let step_now = const.t_max
  set t_ramp = "$&ramp_now"
  set t_max = "$&step_now"
  tran $t_max $t_ramp 0 $t_max
  let band = 1e-3 * ($vs - const.taps[8])
  let late_tap = time * (abs(v(tap) - const.taps[8]) gt band)
  let late_vth = time * (abs(v(vth) - const.lines[8]) gt band)
  let last = length(time) - 1
  let const.settle_tap_us = (vecmax(late_tap) - 1u) * 1e6
  let const.settle_vth_us = (vecmax(late_vth) - 1u) * 1e6
  let const.end_error_pct = 100 * abs(v(vth)[last] - const.lines[8]) / ($vs - const.taps[8])
  let latest = vecmax(late_tap) + (vecmax(late_vth) - vecmax(late_tap)) * (vecmax(late_vth) gt vecmax(late_tap))
  let const.settled = (latest lt 0.9 * const.t_ramp) + (const.ramp_ms gt 1000)
  if const.settled = 0
    let const.ramp_ms = 4 * const.ramp_ms
    destroy
  end
end

* code steps 0 to 15 at 1 ms and back half a window later, flat supply
* A code step moves the charge of the tap tree and the buffer's input onto
* one string node, which spreads along the whole string, so the window is
* at least as long as the power-up run.
let const.t_half = 50m + (const.t_ramp - 50m) * (const.t_ramp gt 50m)
let t_back = 1m + const.t_half
let t_back_end = t_back + 20n
let t_end = t_back + const.t_half
let t_max = const.t_half / 2500
set t_back = "$&t_back"
set t_back_end = "$&t_back_end"
set t_end = "$&t_end"
set t_max = "$&t_max"
alter @vpix[pwl] = [ 0 $vs 1 $vs ]
alter @vbuf[pwl] = [ 0 $vp 1 $vp ]
alter @vcode0[pwl] = [ 0 0 1m 0 1.00002m $vp $t_back $vp $t_back_end 0 ]
alter @vcode1[pwl] = [ 0 0 1m 0 1.00002m $vp $t_back $vp $t_back_end 0 ]
alter @vcode2[pwl] = [ 0 0 1m 0 1.00002m $vp $t_back $vp $t_back_end 0 ]
alter @vcode3[pwl] = [ 0 0 1m 0 1.00002m $vp $t_back $vp $t_back_end 0 ]
tran $t_max $t_end 0 $t_max
let band = 1e-3 * ($vs - const.taps[8])
let t_back = 1m + const.t_half
let down = (time gt 1m) * (time lt t_back)
let up = time gt t_back
let late_down = time * down * (abs(v(vth) - const.lines[15]) gt band)
let late_up = time * up * (abs(v(vth) - const.lines[0]) gt band)
let const.code_down_us = (vecmax(late_down) - 1m) * 1e6
let const.code_up_us = (vecmax(late_up) - t_back) * 1e6

* figures
setplot const
let index = 0
while index < 15
  let steps[index] = (taps[index] - taps[index + 1]) / ($vs - taps[index])
  let index = index + 1
end
let max_step_pct = 100 * vecmax(steps)
let min_step_pct = 100 * vecmin(steps)
let offset_mv = 1000 * (lines[8] - taps[8])
let settle_us = settle_tap_us + (settle_vth_us - settle_tap_us) * (settle_vth_us gt settle_tap_us)
let code_step_settle_us = code_down_us + (code_up_us - code_down_us) * (code_up_us gt code_down_us)
print max_step_pct min_step_pct
print string_na buffer_na tap_gohm offset_mv
print settle_us settle_tap_us settle_vth_us end_error_pct ramp_ms
let code_window_us = t_half * 1e6
print code_step_settle_us code_down_us code_up_us code_window_us
.endc

.end
