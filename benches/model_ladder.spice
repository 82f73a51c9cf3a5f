* ----------------------------------------------------------------
* model_ladder.spice    threshold tap and line at every code
* ----------------------------------------------------------------

* At slow the tap is a source of tens of gigaohms, so gmin and abstol are
* cut as in the ladder bench.
.option gmin=1e-18 abstol=1e-16 reltol=1e-4

* ---------------------------------------------------------------- supplies and bias
vpix    vdd_pix    0 {vdd}
vperiph vdd_periph 0 {vdd_periph}
iref    vdd_periph iref 0.8n
xmirror 0 iref 0 vdd_periph vdd_periph vbn tail_mirror

* ---------------------------------------------------------------- ladder and buffer
vcode3 code3 0 0
vcode2 code2 0 0
vcode1 code1 0 0
vcode0 code0 0 0
xladder vdd_pix vdd_periph 0 code3 code2 code1 code0 tap vth_ladder
xbuffer vdd_periph 0 vbn tap vth vth_buffer
cwire_vth  vth 0 65f
cgates_vth vth 0 0.4p

* ---------------------------------------------------------------- code sweep
.control
let code = 0
while code < 16
  let level = (code - 2 * floor(code / 2)) * supply_periph
  alter vcode0 $&level
  let level = (floor(code / 2) - 2 * floor(code / 4)) * supply_periph
  alter vcode1 $&level
  let level = (floor(code / 4) - 2 * floor(code / 8)) * supply_periph
  alter vcode2 $&level
  let level = floor(code / 8) * supply_periph
  alter vcode3 $&level
  op
  let tap_now = v(tap)
  let line_now = v(vth)
  echo model_code $&const.code $&tap_now $&line_now
  setplot const
  let code = code + 1
end
.endc
