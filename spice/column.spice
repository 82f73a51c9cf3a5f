* ----------------------------------------------------------------
* column.spice    16-pixel TFS column with shared bias and readout
* ----------------------------------------------------------------

.subckt column vdd_pix vdd_periph vss veh iref
+ tail_code2 tail_code1 tail_code0 vth_code3 vth_code2 vth_code1 vth_code0
+ reset lock_col precharge_col
+ precharge0 precharge1 precharge2 precharge3 precharge4 precharge5 precharge6 precharge7 precharge8 precharge9 precharge10 precharge11 precharge12 precharge13 precharge14 precharge15
+ ack_row0 ack_row1 ack_row2 ack_row3 ack_row4 ack_row5 ack_row6 ack_row7 ack_row8 ack_row9 ack_row10 ack_row11 ack_row12 ack_row13 ack_row14 ack_row15
+ lock_row0 lock_row1 lock_row2 lock_row3 lock_row4 lock_row5 lock_row6 lock_row7 lock_row8 lock_row9 lock_row10 lock_row11 lock_row12 lock_row13 lock_row14 lock_row15
+ pd_k0 pd_k1 pd_k2 pd_k3 pd_k4 pd_k5 pd_k6 pd_k7 pd_k8 pd_k9 pd_k10 pd_k11 pd_k12 pd_k13 pd_k14 pd_k15
+ pd_a0 pd_a1 pd_a2 pd_a3 pd_a4 pd_a5 pd_a6 pd_a7 pd_a8 pd_a9 pd_a10 pd_a11 pd_a12 pd_a13 pd_a14 pd_a15
+ req_row0 req_row1 req_row2 req_row3 req_row4 req_row5 req_row6 req_row7 req_row8 req_row9 req_row10 req_row11 req_row12 req_row13 req_row14 req_row15 req_col vth

* ---------------------------------------------------------------- bias and threshold
xmirror vss iref tail_code2 tail_code1 tail_code0 vbn tail_mirror
xladder vdd_pix vdd_periph vss vth_code3 vth_code2 vth_code1 vth_code0 tap vth_ladder
xbuffer vdd_periph vss vbn tap vth vth_buffer
xbias   vdd_pix vdd_periph vss vth vbn vbp vsp vcl load_bias

* ---------------------------------------------------------------- pixels
xpix0  vdd_pix vdd_periph vss veh pd_k0 pd_a0 vth vbn vbp vsp vcl reset ack_row0 lock_row0 lock_col row_n0 col_n pixel
xpix1  vdd_pix vdd_periph vss veh pd_k1 pd_a1 vth vbn vbp vsp vcl reset ack_row1 lock_row1 lock_col row_n1 col_n pixel
xpix2  vdd_pix vdd_periph vss veh pd_k2 pd_a2 vth vbn vbp vsp vcl reset ack_row2 lock_row2 lock_col row_n2 col_n pixel
xpix3  vdd_pix vdd_periph vss veh pd_k3 pd_a3 vth vbn vbp vsp vcl reset ack_row3 lock_row3 lock_col row_n3 col_n pixel
xpix4  vdd_pix vdd_periph vss veh pd_k4 pd_a4 vth vbn vbp vsp vcl reset ack_row4 lock_row4 lock_col row_n4 col_n pixel
xpix5  vdd_pix vdd_periph vss veh pd_k5 pd_a5 vth vbn vbp vsp vcl reset ack_row5 lock_row5 lock_col row_n5 col_n pixel
xpix6  vdd_pix vdd_periph vss veh pd_k6 pd_a6 vth vbn vbp vsp vcl reset ack_row6 lock_row6 lock_col row_n6 col_n pixel
xpix7  vdd_pix vdd_periph vss veh pd_k7 pd_a7 vth vbn vbp vsp vcl reset ack_row7 lock_row7 lock_col row_n7 col_n pixel
xpix8  vdd_pix vdd_periph vss veh pd_k8 pd_a8 vth vbn vbp vsp vcl reset ack_row8 lock_row8 lock_col row_n8 col_n pixel
xpix9  vdd_pix vdd_periph vss veh pd_k9 pd_a9 vth vbn vbp vsp vcl reset ack_row9 lock_row9 lock_col row_n9 col_n pixel
xpix10 vdd_pix vdd_periph vss veh pd_k10 pd_a10 vth vbn vbp vsp vcl reset ack_row10 lock_row10 lock_col row_n10 col_n pixel
xpix11 vdd_pix vdd_periph vss veh pd_k11 pd_a11 vth vbn vbp vsp vcl reset ack_row11 lock_row11 lock_col row_n11 col_n pixel
xpix12 vdd_pix vdd_periph vss veh pd_k12 pd_a12 vth vbn vbp vsp vcl reset ack_row12 lock_row12 lock_col row_n12 col_n pixel
xpix13 vdd_pix vdd_periph vss veh pd_k13 pd_a13 vth vbn vbp vsp vcl reset ack_row13 lock_row13 lock_col row_n13 col_n pixel
xpix14 vdd_pix vdd_periph vss veh pd_k14 pd_a14 vth vbn vbp vsp vcl reset ack_row14 lock_row14 lock_col row_n14 col_n pixel
xpix15 vdd_pix vdd_periph vss veh pd_k15 pd_a15 vth vbn vbp vsp vcl reset ack_row15 lock_row15 lock_col row_n15 col_n pixel

* ---------------------------------------------------------------- row request lines
xpull_row0   vdd_pix vss row_n0 precharge0 pullup
xshift_row0  vdd_pix vdd_periph vss row_n0 req_row0 level_shifter
xpull_row1   vdd_pix vss row_n1 precharge1 pullup
xshift_row1  vdd_pix vdd_periph vss row_n1 req_row1 level_shifter
xpull_row2   vdd_pix vss row_n2 precharge2 pullup
xshift_row2  vdd_pix vdd_periph vss row_n2 req_row2 level_shifter
xpull_row3   vdd_pix vss row_n3 precharge3 pullup
xshift_row3  vdd_pix vdd_periph vss row_n3 req_row3 level_shifter
xpull_row4   vdd_pix vss row_n4 precharge4 pullup
xshift_row4  vdd_pix vdd_periph vss row_n4 req_row4 level_shifter
xpull_row5   vdd_pix vss row_n5 precharge5 pullup
xshift_row5  vdd_pix vdd_periph vss row_n5 req_row5 level_shifter
xpull_row6   vdd_pix vss row_n6 precharge6 pullup
xshift_row6  vdd_pix vdd_periph vss row_n6 req_row6 level_shifter
xpull_row7   vdd_pix vss row_n7 precharge7 pullup
xshift_row7  vdd_pix vdd_periph vss row_n7 req_row7 level_shifter
xpull_row8   vdd_pix vss row_n8 precharge8 pullup
xshift_row8  vdd_pix vdd_periph vss row_n8 req_row8 level_shifter
xpull_row9   vdd_pix vss row_n9 precharge9 pullup
xshift_row9  vdd_pix vdd_periph vss row_n9 req_row9 level_shifter
xpull_row10  vdd_pix vss row_n10 precharge10 pullup
xshift_row10 vdd_pix vdd_periph vss row_n10 req_row10 level_shifter
xpull_row11  vdd_pix vss row_n11 precharge11 pullup
xshift_row11 vdd_pix vdd_periph vss row_n11 req_row11 level_shifter
xpull_row12  vdd_pix vss row_n12 precharge12 pullup
xshift_row12 vdd_pix vdd_periph vss row_n12 req_row12 level_shifter
xpull_row13  vdd_pix vss row_n13 precharge13 pullup
xshift_row13 vdd_pix vdd_periph vss row_n13 req_row13 level_shifter
xpull_row14  vdd_pix vss row_n14 precharge14 pullup
xshift_row14 vdd_pix vdd_periph vss row_n14 req_row14 level_shifter
xpull_row15  vdd_pix vss row_n15 precharge15 pullup
xshift_row15 vdd_pix vdd_periph vss row_n15 req_row15 level_shifter

* ---------------------------------------------------------------- column request line
xpull_col  vdd_pix vss col_n precharge_col pullup
xshift_col vdd_pix vdd_periph vss col_n req_col level_shifter

* ---------------------------------------------------------------- absent pixels
* The rest of a full array hangs 0.7 pF on the column line and on each row line.
cabsent_row0  row_n0 vss 0.7p
cabsent_row1  row_n1 vss 0.7p
cabsent_row2  row_n2 vss 0.7p
cabsent_row3  row_n3 vss 0.7p
cabsent_row4  row_n4 vss 0.7p
cabsent_row5  row_n5 vss 0.7p
cabsent_row6  row_n6 vss 0.7p
cabsent_row7  row_n7 vss 0.7p
cabsent_row8  row_n8 vss 0.7p
cabsent_row9  row_n9 vss 0.7p
cabsent_row10 row_n10 vss 0.7p
cabsent_row11 row_n11 vss 0.7p
cabsent_row12 row_n12 vss 0.7p
cabsent_row13 row_n13 vss 0.7p
cabsent_row14 row_n14 vss 0.7p
cabsent_row15 row_n15 vss 0.7p
cabsent_col   col_n vss 0.7p

* ---------------------------------------------------------------- wire estimates
* 16 pixels at a 40 um pitch, about 0.1 fF/um for each line along the column,
* 5 fF for each short row-wise stub.
cwire_col       col_n     vss 65f
cwire_vth       vth       vss 65f
cwire_vbn       vbn       vss 65f
cwire_vbp       vbp       vss 65f
cwire_vsp       vsp       vss 65f
cwire_vcl       vcl       vss 65f
cwire_reset     reset     vss 65f
cwire_precharge precharge_col vss 65f
cwire_lock_col  lock_col  vss 65f
cwire_veh       veh       vss 65f
cwire_row0  row_n0 vss 5f
cwire_row1  row_n1 vss 5f
cwire_row2  row_n2 vss 5f
cwire_row3  row_n3 vss 5f
cwire_row4  row_n4 vss 5f
cwire_row5  row_n5 vss 5f
cwire_row6  row_n6 vss 5f
cwire_row7  row_n7 vss 5f
cwire_row8  row_n8 vss 5f
cwire_row9  row_n9 vss 5f
cwire_row10 row_n10 vss 5f
cwire_row11 row_n11 vss 5f
cwire_row12 row_n12 vss 5f
cwire_row13 row_n13 vss 5f
cwire_row14 row_n14 vss 5f
cwire_row15 row_n15 vss 5f

.ends column
