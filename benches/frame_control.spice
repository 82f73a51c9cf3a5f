* ----------------------------------------------------------------
* frame_control.spice    one frame of the column rig, measured
* ----------------------------------------------------------------
* Needs t_stop, t_step, t_max, frame_length, half_periph, write_frame and
* readout, passed with .csparam. With readout = 0 the deck provides the
* node fired_all, which rises once every row has requested, and the run
* stops there.

*---------------------------------------------------------------- Control
.control
save v(reset) v(xcol.tap) v(vdd_pix)
+ v(req_row0) v(req_row1) v(req_row2) v(req_row3) v(req_row4) v(req_row5) v(req_row6) v(req_row7)
+ v(req_row8) v(req_row9) v(req_row10) v(req_row11) v(req_row12) v(req_row13) v(req_row14) v(req_row15)
+ v(pd_k0) v(pd_k1) v(pd_k2) v(pd_k3) v(pd_k4) v(pd_k5) v(pd_k6) v(pd_k7)
+ v(pd_k8) v(pd_k9) v(pd_k10) v(pd_k11) v(pd_k12) v(pd_k13) v(pd_k14) v(pd_k15)
+ v(pd_a0) v(pd_a1) v(pd_a2) v(pd_a3) v(pd_a4) v(pd_a5) v(pd_a6) v(pd_a7)
+ v(pd_a8) v(pd_a9) v(pd_a10) v(pd_a11) v(pd_a12) v(pd_a13) v(pd_a14) v(pd_a15)
+ i(vpd0) i(vpd1) i(vpd2) i(vpd3) i(vpd4) i(vpd5) i(vpd6) i(vpd7)
+ i(vpd8) i(vpd9) i(vpd10) i(vpd11) i(vpd12) i(vpd13) i(vpd14) i(vpd15) i(vcint)

* one frame from the fall of reset
if readout = 0
  save v(fired_all)
  stop when v(fired_all) > 0.9
end
tran $&t_step $&t_stop 0 $&t_max
meas tran t_frame when v(reset)=$&half_periph fall=1
let t_end  = t_frame + frame_length
let t_look = t_end - 50u
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran t_fire$row when v(req_row$row)=$&half_periph rise=1 from=$&t_frame
end
if readout > 0
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    meas tran v_anode$row avg v(pd_a$row) from=$&t_look to=$&t_end
    meas tran i_anode$row avg i(vpd$row) from=$&t_look to=$&t_end
  end
end

* A second firing is rare, so these measures normally fail. No other line
* may use them, or the failure would void the run.
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran t_again$row when v(req_row$row)=$&half_periph rise=2 from=$&t_frame
end

* C_int of the replica, from its current on the rising and falling ramps
meas tran i_cint_up   avg i(vcint) from=120u to=180u
meas tran i_cint_down avg i(vcint) from=220u to=280u
let c_int = (i_cint_down - i_cint_up) / (2 * cint_slope)
print c_int

* tap and pixel supply, averaged up to each pixel's firing by the figures script
set wr_singlescale
set wr_vecnames
wrdata frame_tap.txt v(xcol.tap) v(vdd_pix)

* integrating nodes and requests, for the frame plot
if write_frame > 0
  linearize v(pd_k0) v(pd_k1) v(pd_k2) v(pd_k3) v(pd_k4) v(pd_k5) v(pd_k6) v(pd_k7) v(pd_k8) v(pd_k9) v(pd_k10) v(pd_k11) v(pd_k12) v(pd_k13) v(pd_k14) v(pd_k15) v(req_row0) v(req_row1) v(req_row2) v(req_row3) v(req_row4) v(req_row5) v(req_row6) v(req_row7) v(req_row8) v(req_row9) v(req_row10) v(req_row11) v(req_row12) v(req_row13) v(req_row14) v(req_row15) v(xcol.tap) v(reset)
  wrdata frame.txt all
end

.endc
