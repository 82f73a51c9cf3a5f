* trim_settle.sp    tap and V_th line recovery after trim code steps

*---------------------------------------------------------------- Options
* At slow the tap is a source of tens of gigaohms carrying picoamps, so gmin
* and abstol are cut as in the ladder bench.
.option gmin=1e-18 abstol=1e-16 reltol=1e-4 chgtol=1e-20

*---------------------------------------------------------------- Parameters
* settle_cycles is the controller's TRIM_SETTLE_CYCLES at 1 MHz, and a trial
* lasts that plus up to 600 cycles of counting. The recovery of a single step
* is judged against band_pct of VDD - V_tap.
.param vdd=0.45 vdd_periph=1.8
.param r_drive=1k
.csparam supply={vdd}
.csparam periph={vdd_periph}
.csparam settle_cycles=16384
.csparam count_cycles=600
.csparam band_pct=0.5
.csparam step_window=100m

*---------------------------------------------------------------- Supplies
vpix    vdd_pix    0 {vdd}
vperiph vdd_periph 0 {vdd_periph}

*---------------------------------------------------------------- Bias
* Tail code 3.
iref    vdd_periph iref 0.8n
xmirror 0 iref 0 vdd_periph vdd_periph vbn tail_mirror

*---------------------------------------------------------------- Trim code
* Code 8 until .control writes a sequence.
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
xbuffer vdd_periph 0 vbn tap vth vth_buffer

* threshold line, as in the ladder bench
cwire_vth  vth 0 65f
cgates_vth vth 0 0.4p

*---------------------------------------------------------------- Control
.control
set num_threads=1
set vp = "$&periph"
save v(tap) v(vth)

* settled tap and line at every code
setplot const
let taps = vector(16)
let lines = vector(16)
let code = 0
while code < 16
  let level = $vp * (code - 2 * floor(code / 2))
  set level = "$&level"
  alter @vcode0[pwl] = [ 0 $level 1 $level ]
  let level = $vp * (floor(code / 2) - 2 * floor(code / 4))
  set level = "$&level"
  alter @vcode1[pwl] = [ 0 $level 1 $level ]
  let level = $vp * (floor(code / 4) - 2 * floor(code / 8))
  set level = "$&level"
  alter @vcode2[pwl] = [ 0 $level 1 $level ]
  let level = $vp * floor(code / 8)
  set level = "$&level"
  alter @vcode3[pwl] = [ 0 $level 1 $level ]
  op
  let const.taps[const.code] = v(tap)
  let const.lines[const.code] = v(vth)
  let const.code = const.code + 1
end
setplot const

* code sequences, one row each: the code before 1 ms and after each step
* The first four rows are single steps of the search and of a search that
* starts from a fused code at either end. The other eight are every path of
* the search from code 8 through its three later trials.
let cases = vector(48)
let cases[0]  = 8
let cases[1]  = 12
let cases[4]  = 8
let cases[5]  = 4
let cases[8]  = 0
let cases[9]  = 8
let cases[12] = 15
let cases[13] = 8
let paths = vector(32)
let paths[0]  = 8
let paths[1]  = 12
let paths[2]  = 14
let paths[3]  = 15
let paths[4]  = 8
let paths[5]  = 12
let paths[6]  = 14
let paths[7]  = 13
let paths[8]  = 8
let paths[9]  = 12
let paths[10] = 10
let paths[11] = 11
let paths[12] = 8
let paths[13] = 12
let paths[14] = 10
let paths[15] = 9
let paths[16] = 8
let paths[17] = 4
let paths[18] = 6
let paths[19] = 7
let paths[20] = 8
let paths[21] = 4
let paths[22] = 6
let paths[23] = 5
let paths[24] = 8
let paths[25] = 4
let paths[26] = 2
let paths[27] = 3
let paths[28] = 8
let paths[29] = 4
let paths[30] = 2
let paths[31] = 1
let index = 0
while index < 32
  let cases[16 + index] = paths[index]
  let index = index + 1
end

let band = band_pct / 100
let step_us = vector(4)
let release_pct = vector(8)
let window_pct = vector(8)
let row = 0
while row < 12
  * single steps hold their second code for step_window, paths give each
  * trial settle_cycles plus count_cycles
  let single = row lt 4
  let trials = 2 * single + 4 * (1 - single)
  let interval = step_window * single + (settle_cycles + count_cycles) * 1u * (1 - single)
  let t_end = 1m + (trials - 1) * interval
  let t_max = interval / 2000
  let bit = 0
  while bit < 4
    let pw = vector(4 * trials)
    let trial = 0
    while trial < trials
      let value = cases[4 * row + trial]
      let level = $vp * (floor(value / 2 ^ bit) - 2 * floor(value / 2 ^ (bit + 1)))
      let t_step = 1m + (trial - 1) * interval
      if trial = 0
        let pw[0] = 0
        let pw[1] = level
      else
        let pw[4 * trial - 2] = t_step
        let pw[4 * trial - 1] = pw[4 * trial - 3]
        let pw[4 * trial] = t_step + 20n
        let pw[4 * trial + 1] = level
      end
      let trial = trial + 1
    end
    let pw[4 * trials - 2] = t_end + 1
    let pw[4 * trials - 1] = pw[4 * trials - 3]
    if bit = 0
      alter @vcode0[pwl] = pw
    end
    if bit = 1
      alter @vcode1[pwl] = pw
    end
    if bit = 2
      alter @vcode2[pwl] = pw
    end
    if bit = 3
      alter @vcode3[pwl] = pw
    end
    let bit = bit + 1
  end
  let stop_at = t_end
  let t_stop = t_end
  let t_top = t_max
  set t_stop = "$&t_stop"
  set t_top = "$&t_top"
  tran $t_top $t_stop 0 $t_top
  let error = 0 * time
  let trial = 1
  while trial < const.trials
    let value = const.cases[4 * const.row + trial]
    let swing = const.supply - const.taps[value]
    let t_from = 1m + (trial - 1) * const.interval
    let t_to = t_from + const.interval
    let inside = (time gt t_from) * (time le t_to)
    let error = error + inside * abs(v(vth) - const.lines[value]) / swing
    let trial = trial + 1
  end
  if const.single > 0
    let late = time * (error gt const.band)
    let const.step_us[const.row] = (vecmax(late) - 1m) * 1e6
  else
    let path = const.row - 4
    let worst_release = 0
    let worst_window = 0
    let trial = 1
    while trial < 4
      let t_release = 1m + (trial - 1) * const.interval + const.settle_cycles * 1u
      let t_to = t_release + const.count_cycles * 1u
      let inside = (time ge t_release) * (time le t_to)
      let near = abs(time - t_release)
      let at_release = vecmax(error * (near eq vecmin(near)))
      let in_window = vecmax(error * inside)
      let worst_release = worst_release + (at_release - worst_release) * (at_release gt worst_release)
      let worst_window = worst_window + (in_window - worst_window) * (in_window gt worst_window)
      let trial = trial + 1
    end
    let const.release_pct[path] = 100 * worst_release
    let const.window_pct[path] = 100 * worst_window
  end
  destroy
  setplot const
  let row = row + 1
end

* figures
setplot const
let step_up_us = step_us[0]
let step_down_us = step_us[1]
let from_zero_us = step_us[2]
let from_top_us = step_us[3]
let search_step_us = step_up_us + (step_down_us - step_up_us) * (step_down_us gt step_up_us)
let release_error_pct = vecmax(release_pct)
let window_error_pct = vecmax(window_pct)
let swing_mv = 1000 * (supply - taps[8])
print step_up_us step_down_us from_zero_us from_top_us search_step_us
print release_pct window_pct
print release_error_pct window_error_pct swing_mv
.endc

.end
