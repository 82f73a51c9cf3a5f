# dome-spike

dome-spike is a hard column macro of 16 Time-to-First-Spike pixels on SKY130. Each pixel integrates its photocurrent on about 1 pF, fires when its integrating node falls to a shared threshold, is read out in firing order, and then locks its photodiode into harvesting onto the shared node V_EH. The photocurrent is encoded as I_ph = C_int (VDD - V_th) / T_int. The pixels run from a photovoltaic supply of 0.40 to 0.55 V, and everything that only switches runs from a 1.62 to 1.98 V peripheral supply.

The analog blocks are xschem schematics on the SKY130 kit, the pixel is also drawn in Magic and simulated from its extraction, the column above the blocks is hand-written SPICE, and the readout controller is synthesisable SystemVerilog that runs inside the column benches through ngspice's d_cosim.

## 1. Block diagram

```
 iref, tail_code[2:0] --> tail_mirror --vbn---------------------------+
 vth_code[3:0] --> vth_ladder --tap--> vth_buffer --vth---------+     |
                                       load_bias --vbp, vsp, vcl-+--+  |
                                                                 v  v  v
 photodiode (bench) pd_k[i], pd_a[i] <------------------------> pixel[i], i = 0..15
                                                   veh <------- (locked pixels harvest)
 pixel[i] req_row_n[i] --> pullup (precharge, keeper) --> level_shifter --> req_row[i] -+
 pixel[*] req_col_n    --> pullup (precharge, keeper) --> level_shifter --> req_col ----+
                                                                                        v
 clk, rst_n, start, fuse_code, trim_start, trim_target ----------------------> column_ctrl
 reset, ack_row[15:0], lock_row[15:0], lock_col, vth_code <------------------ column_ctrl
 precharge_row[15:0], precharge_col <---------------------------------------- column_ctrl
 event_valid, event_flag, event_addr[3:0], event_time[15:0], ready, frame_done <-- column_ctrl
 trim_code[3:0], trim_done <------------------------------------------------- column_ctrl
```

The comparator in each pixel is an nfet_01v8_lvt pair (16 um2 a side) on a 0.2 nA tail, with a pfet_01v8_lvt current-source load (50 um2) on the shared gate line vbp. load_bias holds vbp from the 1.8 V domain with a replica first stage, so the load can be turned off harder than zero gate drive at fast and still carry half the tail at slow. A clamp holds out1 near the trip of the second stage before the crossing, and both the clamp line vcl and the second stage's supply vsp come from the same replica, so they track over the corners. vsp is driven by a source follower at about 110 nA from vdd_periph, whose gate is held by 1 pF, and held by 3.2 pF, so that all 16 second stages can draw on it together under uniform light and one pixel's switching does not step the others' out1. The threshold buffer runs from vdd_periph as well, with a pfet input pair, lvt cascodes on the pair gates and a 9 nA tail, so that it holds the V_th line against the 16 tails, which follow their integrating nodes down and draw on the line through the input devices' gates.

## 2. Results

The table below is spec/table.md of a run of `.ci/run` on commit 343e8dc, in a clean clone with an empty HOME, which took 28 minutes of wall time and 177 minutes of user and system time on 8 cores and ended with exit status 0 (dome_spike SIGNOFF OPEN, pixel SIGNOFF PASS, all four planted faults caught, 224 tests passed). In the column benches the pixel is the C-only extraction of layout/pixel.tcl, and every other block is its schematic; signoff words each status of this configuration (of kind models) "on the schematic". The model rows come from the model and trim benches, the logic rows from Icarus, and the flow rows from the stock OpenROAD flow. Every row that the run missed stands in signoff/pending with its reason. The FPN row has no figure because 3 of its 30 runs found no operating point; the 27 others gave 3.38 to 4.79% at tt, 3.42 to 6.61% at slow and 4.59 to 6.41% at fast. doc/datasheet.rst gives every row at each corner, the supply currents and the typical curves.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Column function at typical, 50 pA to 5 nA (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Column function at every corner, 50 pA to 5 nA (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Worst T_int error against C_int(VDD - V_th)/I_ph, 50 to 500 pA (transistors) | at most 10 | 8.5742 | % | fast | 6.5734 | 8.5742 | met on the schematic |
| Untrimmed FPN at a uniform 500 pA, sigma over 16 pixels / mean T_int (transistors, mismatch) | at most 4 |  | % |  |  |  | not measured |
| Stretch: untrimmed FPN of 2% (transistors, mismatch) | at most 2 |  | % |  |  |  | not measured (stretch) |
| Coarsest V_th tap step over the 16 trim codes, as a share of VDD - V_th (transistors, mismatch) | at most 4 | 3.1403 | % | slow sample 8 | 2.79 | 3.1403 | met on the schematic |
| Worst phase margin of every feedback loop, at its real load (transistors) | at least 60 | 62.455 | deg | fast | 62.455 | 78.786 | met on the schematic |
| Comparator output noise 1 Hz to 10 MHz over DC gain, an estimate from .noise (schematic) | at most 2 | 0.49194 | mV | fast | 0.33684 | 0.49194 | met on the schematic |
| Threshold crossing to the 1.8 V row request edge at 1 nA (transistors) | at most 20 | 39.845 | us | slow | 26.98 | 39.845 | missed on the schematic |
| Share of a locked pixel's 1 nA photocurrent delivered into V_EH at 0.15 V (transistors) | at least 90 | 97.761 | % | fast | 97.761 | 99.998 | met on the schematic |
| Reference pixel T_int at 500 pA after trim, against the target count (transistors and controller) | at most 4 | 0.5 | % | fast | 0 | 0.5 | met on the schematic |
| Reference pixel T_int error before trim, reported (transistors and controller) | no limit | 15.5 | % | tt | 15.5 | 22 | measured on the schematic (stretch) |
| Pixel-supply power, all 16 pixels sensing, 0.45 V (transistors) | at most 4 | 2.2565 | nW | tt | 2.2565 | 2.2565 | met on the schematic |
| Real-number model against the transistors, T_int at 500 pA | at most 3 | 0.17632 | % | slow | 0.0081041 | 0.17632 | met on the schematic |
| Stretch: pixels fire in photocurrent order from 5 pA to 5 nA (model) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic (stretch) |
| Failures of the self-checking logic bench around the column model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the logic after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack at the slow corner, 5% derate | at least 0 | 0.4675 | ns | tt | 0.4675 | 0.4675 | met |
| Worst setup or hold slack at the fast corner, 5% derate | at least 0 | 0.1571 | ns | tt | 0.1571 | 0.1571 | met |
| Pixels firing at 5.79 ms (50 pA, 0.55 V, code 15) and at 40 ms (5 pA) are reported before the frame time-out | at most 0 | 0 |  | tt | 0 | 0 | met |
| Ladder and V_th line settled after a supply ramp from zero, within the controller's power-up hold of 1048576 cycles at 1 MHz | at most 1048576 | 2.5337e+05 | us | slow | 77.2 | 2.5337e+05 | met on the schematic |
| V_th line error 40 us after reset release, where a 5 nA pixel crosses, as a share of VDD - V_tap, all 16 pixels resetting (transistors) | at most 0.5 | 0.43681 | % | slow | 0.052817 | 0.43681 | met on the schematic |
| Worst T_int error against C_int(VDD - V_th)/I_ph under a uniform 500 pA, without mismatch (transistors) | at most 10 | 10.139 | % | slow | 5.0925 | 10.139 | missed on the schematic |
| Reference pixel T_int at 500 pA in a frame at the found code under the same light, all 16 pixels on transistors, against the target count (transistors and controller) | at most 4 | 1.5 | % | tt | 0.5 | 1.5 | met on the schematic |
| Real-number model against the transistors, reference pixel T_int in that frame | at most 3 | 1.3942 | % | slow | 1.1256 | 1.3942 | met on the schematic |
| Outputs known and harvesting during and after rst_n, whatever fuse_code holds | at most 0 | 0 |  | tt | 0 | 0 | met |
| A row line that stays pulled low after its lock is served once and flagged | at most 0 | 0 |  | tt | 0 | 0 | met |
| A row whose column request never comes is locked and flagged | at most 0 | 0 |  | tt | 0 | 0 | met |
| Rows firing in the same cycle and while another is served are granted oldest first, lowest row on a tie | at most 0 | 0 |  | tt | 0 | 0 | met |
| fuse_code is latched when a frame starts | at most 0 | 0 |  | tt | 0 | 0 | met |
| Rows pending at the frame time-out are served, and pixels that never fired are locked | at most 0 | 0 |  | tt | 0 | 0 | met |
| One long start pulse gives one frame | at most 0 | 0 |  | tt | 0 | 0 | met |
| Every event_time lies 0 to 1 cycle after its row's firing cycle | at most 0 | 0 |  | tt | 0 | 0 | met |

The drawn pixel's own configuration, signoff/pixel.toml, ended SIGNOFF PASS in the same run: no DRC error in either deck, LVS matched, 2228.5 um2, a leakage off V_n of 0.42, 0.64 and 2.45 pA at tt, slow and fast on the extraction, and its planted layout fault caught by LVS.

The table predates row tint_fused, which the trim bench now measures in a frame at the fused code under the column bench's photocurrents. The CI run of commit 72fd153, on the circuit of the table, gave (extracted pixel) 7.74%, 11.14% and 10.03% at tt, slow and fast: at fast the search fuses code 0, where the 50 pA pixel fires early, and at slow code 2, where the 500 pA pixel's request delay makes it late. The row stands open in signoff/pending with three recorded attempts (runs/fused_code.md).

The T_int row is measured in the column bench, whose 16 photocurrents are spread from 50 pA to 5 nA with one at exactly 500 pA, so that its pixels cross one after another. Under a uniform 500 pA, where every pixel crosses at once, the error is 8.11% at tt and 5.09% at fast but 10.14% at slow, which misses 10% (row tint_uniform). At slow one pixel alone takes about 42 us from its crossing to its request at 500 pA, 7.9% of T_int, but under uniform light about 50 us, because the 16 second stages still pull vsp down by about 10 mV when they approach their trip together (extracted pixel, plain copies of the uniform deck at slow on the netlists of commit 343e8dc, runs/uniform_light.md).

The request delay of 31.2, 39.8 and 27.0 us at tt, slow and fast comes from the delay bench, with one pixel at 1 nA and the other 15 absent. In the whole column, with other pixels crossing and being read out, the delay is longer, about 50 us at slow for 500 pA under uniform light (the same plain copies). The first stage must bring out1 from its clamp to the second stage's trip, and the comparator is drawn as one group, which keeps out1, out2 and detect_n at 2.7 to 3.6 fF of wiring in 2229 um2.

The trim row is the count of the search's own last trial, in which the other 15 pixels are locked and, on the trim bench, present only as their capacitance. The trim_frame row is the frame that the trim procedure runs at the fused code under the same light, with all 16 pixels on transistors and the controller in the run: it counts 406, 402 and 406 at tt, slow and fast, 1.5, 0.5 and 1.5% over the target of 400 and a few counts above the search, because all 16 pixels cross together. The real-number model treats each pixel alone. It agrees with one transistor pixel at 500 pA within 0.18%, and within 1.4% with the trim frame, where all 16 pixels cross together (row model_frame).

Under uniform light all 16 tails, which follow their integrating nodes down, draw on the threshold line, and all 16 second stages draw on vsp. The threshold buffer therefore runs from vdd_periph with a 9 nA tail, the vsp follower at about 110 nA, and the ladder's taps sit one element lower than first drawn, so that the target lies inside the trim range at fast (doc/failures.rst 1.24 to 1.26). The V_th line error is now met at every corner. FPN misses 4% in 3 samples at tt and more at slow and fast, and 3 of the 30 samples find no operating point. doc/failures.rst keeps these with what is known of their causes, runs/ records the attempts, and doc/crossings.rst the crossed corners. The frame below is the column run at tt of the CI run, drawn by doc/plot_frame.py from its frame.txt: each pixel fires at its node's crossing of V_tap.

![One frame at tt](doc/column_frame_tt.png)

The controller routed by the stock flow is in doc/column_ctrl_layout.png (written by flow/picture.py through `make flow-plot`). The drawn pixel is shown below (doc/pixel_layout.png, written by doc/plot_layout.py through `make layout-plot`). The 22 x 22 um MIM of C_int sits over the devices, centred on the input pair, which is drawn as four units between two dummies. The rest of the comparator fills the row above the pair, and the vdd_pix, vsp and vdd_periph pfets sit in separate n-wells.

![The drawn pixel](doc/pixel_layout.png)

## 3. Operation

rst_n is asserted asynchronously and released through a two-flop synchroniser. After it the controller holds every pixel locked, so the whole column harvests, sets vth_code to the default code 8, and accepts start only after a power-up hold of 2^20 cycles (1.05 s at 1 MHz), sized from the ladder's settling after a supply ramp at the slow corner (253 ms with the n-well of every element, schematic, CI run of commit 343e8dc) and at sf, 0 C (888 ms, schematic, crossed corners on commit dce7968). start is synchronised and acts on its rising edge, and an edge that arrives during the hold starts a frame when the hold ends. On start the controller latches fuse_code onto vth_code, drops the lock lines, raises reset one cycle later for 8 cycles and precharges every request line.

Each pixel that fires pulls its row line low. The controller synchronises the row requests and stores each row's frame time at the clock edge that first samples it, so event_time lies 0 to 1 cycle after the request edge. It grants the oldest pending row (the lowest row on a tie), waits for the column request, locks the pixel, and precharges that row's line and the column line. Release is judged only on samples taken after the precharge ends, and both lines must read released on 4 samples in a row (a four-phase handshake with bounded waits). The event is then reported. A row whose column request or release does not come within 32 cycles is locked anyway and reported with event_flag. A frame ends when every row is served, or at the top of the 16-bit frame timer (65.5 ms at 1 MHz), where the rows still pending are served and every pixel that has not fired is locked.

A trim search starts on a rising edge of trim_start after the power-up hold, under a uniform reference light of 500 pA per pixel. Row 0 is the reference, and the other rows are locked again after each reset. For each bit of vth_code from the top, the controller sets the trial code, holds reset for 16,384 cycles so that the ladder and the V_th line recover from the code step at the slow corner, counts cycles from the release of reset to the reference's request, and keeps the bit if the count does not exceed trim_target. Of the last code kept and the next one up, the code whose count is closer to the target is given on trim_code, with trim_done high, for fusing. The search therefore calibrates the reference pixel crossing alone. A frame at the fused code under the same light, in which all 16 pixels cross together, counts a few more cycles: 6, 2 and 8 more than the search's last trial at tt, slow and fast (extracted pixel, CI run of commit 343e8dc), all within 1.5% of the target. doc/trim_procedure.rst is the production procedure, and doc/datasheet.rst the datasheet.

The controller has the following ports. Every signal is in the 1.8 V domain.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | input | 1 MHz readout clock, asynchronous reset with synchronous release |
| start | input | starts a frame on its rising edge when the hold has ended |
| fuse_code[3:0] | input | threshold code, latched onto vth_code at the start of a frame |
| req_row[15:0], req_col | input | level-shifted row and column requests, active high |
| reset | output | clears the pixel latches and precharges V_n |
| ack_row[15:0] | output | row grant |
| lock_row[15:0], lock_col | output | both high lock a pixel into harvesting |
| precharge_row[15:0], precharge_col | output | request line precharge, per line |
| vth_code[3:0] | output | threshold ladder code, 8 after reset |
| ready | output | idle and past the power-up hold |
| event_valid, event_addr[3:0], event_time[15:0] | output | one event per served row: row and frame time in cycles |
| event_flag | output | with event_valid: the row was locked without a column request, or its lines never read released |
| frame_done | output | one-cycle pulse at the end of a frame |
| trim_start | input | starts a trim search on its rising edge when the hold has ended |
| trim_target[15:0] | input | trim target count, 100 or more (400 at 1 MHz in production) |
| trim_code[3:0], trim_done | output | result of the last trim search, to be fused |

The pixel has the following ports.

| Port | Direction | Domain | Function |
|---|---|---|---|
| vdd_pix, vdd_periph, vss | supply | | pixel supply, switching supply, ground |
| veh | inout | pixel | harvest node |
| pd_k, pd_a | inout | pixel | photodiode cathode (the integrating node V_n) and anode |
| vth, vbn | input | pixel | threshold, tail bias |
| vbp, vsp, vcl | input | load_bias | load gate line, second-stage supply, clamp line |
| reset | input | 1.8 V | precharges V_n and clears the latch (reset dominates) |
| ack_row | input | 1.8 V | row grant, enables the column request |
| lock_row, lock_col | input | 1.8 V | both high set the latch (locked, harvesting) |
| req_row_n, req_col_n | open drain | pixel | row and column requests, active low |

## 4. Use

Two commands do all set-up. The first runs the main job, one frame of the whole column at the typical corner with the extracted pixel, and writes doc/column_frame_tt.png. The second runs the project's own tests.

```
make main
make test
```

The sign-off tool `signoff` must be installed, with ngspice, xschem, Magic, netgen, Verilator, Icarus Verilog and the sky130A kit under PDK_ROOT. The project needs signoff, and it installs the Python packages it uses itself. `make signoff` runs it on every configuration in signoff/, as CI does. Only a run that ends in SIGNOFF PASS is signed off. Every row that is not met yet, and every part that is not built yet, stands in signoff/pending with its reason, and CI prints that list. `make layout` draws the pixel, `make layout-plot` redraws doc/pixel_layout.png from it, and `make -k -j2 crossings` runs the crossed corners of doc/crossings.rst, outside CI.

## 5. Files

The repository is laid out as follows.

| Folder | Content |
|---|---|
| cells/ | xschem schematics of the leaf blocks: pixel, load_bias, vth_ladder, vth_buffer, tail_mirror, pullup, level_shifter |
| spice/ | column.spice (16 pixels and the shared parts), photodiode.spice (bench model) |
| rtl/ | column_ctrl.sv, the readout, frame and trim-search controller |
| model/ | column_model.sv, the real-number model of the column |
| flow/ | the stock OpenROAD flow on column_ctrl, its constraints and its STA |
| layout/ | pixel.tcl, the Magic script that draws the pixel |
| benches/ | ngspice decks, the shared column rig and the column figures script |
| crossings/ | the crossed-corner configuration, run outside CI |
| signoff/ | sign-off configurations, the copy of the locked limits, pending items |
| tests/ | own tests, cases/ (inputs written here), faults/ (planted bugs) |
| runs/ | records of the attempts at rows still missed |
| doc/ | design review, design failure notes, crossed corners, bench times, plots |
