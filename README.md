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

The comparator in each pixel is an nfet_01v8_lvt pair (16 um2 a side) on a 0.2 nA tail, with a pfet_01v8_lvt current-source load (50 um2) on the shared gate line vbp. load_bias holds vbp from the 1.8 V domain with a replica first stage, so the load can be turned off harder than zero gate drive at fast and still carry half the tail at slow. A clamp holds out1 near the trip of the second stage before the crossing, and both the clamp line vcl and the second stage's supply vsp come from the same replica, so they track over the corners. vsp is driven by a source follower at 200 nA from vdd_periph and held by 3.2 pF, so that all 16 second stages can draw on it together under uniform light and one pixel's switching does not step the others' out1. The threshold buffer runs from vdd_periph as well, with a pfet input pair, lvt cascodes on the pair gates and a 16 nA tail, so that it holds the V_th line against the 16 tails, which follow their integrating nodes down and draw on the line through the input devices' gates.

## 2. Results

The table below is spec/table.md of a run of `.ci/run` on commit 51e3cd3, in a clean clone with an empty HOME, which took 51 minutes and 305 minutes of user time on 8 cores (with another job on two of the cores for part of the run) and ended with exit status 0 (dome_spike SIGNOFF OPEN, pixel SIGNOFF PASS, all four planted faults caught, 164 tests passed). In the column benches the pixel is the C-only extraction of layout/pixel.tcl, and every other block is its schematic; signoff words each status of this configuration (of kind models) "on the schematic". The model rows come from the model bench, the logic rows from Icarus, and the flow rows from the stock OpenROAD flow. Every row that the run missed stands in signoff/pending with its reason. The FPN row has no figure because 4 of its 30 runs found no operating point; the 26 others gave 2.82 to 4.97% at tt, 4.21 to 22.91% at slow and 4.52 to 8.70% at fast (runs/fpn.md, attempt 6). doc/datasheet.rst gives every row at each corner, the supply currents and the typical curves.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Column function at typical, 50 pA to 5 nA (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Column function at every corner, 50 pA to 5 nA (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Worst T_int error against C_int(VDD - V_th)/I_ph, 50 to 500 pA (transistors) | at most 10 | 9.2697 | % | slow | 6.0341 | 9.2697 | met on the schematic |
| Untrimmed FPN at a uniform 500 pA, sigma over 16 pixels / mean T_int (transistors, mismatch) | at most 4 |  | % |  |  |  | not measured |
| Stretch: untrimmed FPN of 2% (transistors, mismatch) | at most 2 |  | % |  |  |  | not measured (stretch) |
| Coarsest V_th tap step over the 16 trim codes, as a share of VDD - V_th (transistors, mismatch) | at most 4 | 3.123 | % | slow sample 1 | 2.7395 | 3.123 | met on the schematic |
| Worst phase margin of every feedback loop, at its real load (transistors) | at least 60 | 61.34 | deg | fast | 61.34 | 78.019 | met on the schematic |
| Comparator output noise 1 Hz to 10 MHz over DC gain, an estimate from .noise (schematic) | at most 2 | 0.51879 | mV | fast | 0.35464 | 0.51879 | met on the schematic |
| Threshold crossing to the 1.8 V row request edge at 1 nA (transistors) | at most 20 | 38.389 | us | slow | 24.905 | 38.389 | missed on the schematic |
| Share of a locked pixel's 1 nA photocurrent delivered into V_EH at 0.15 V (transistors) | at least 90 | 97.761 | % | fast | 97.761 | 99.998 | met on the schematic |
| Reference pixel T_int at 500 pA after trim, against the target count (transistors and controller) | at most 4 | 1.75 | % | fast | 0.25 | 1.75 | met on the schematic |
| Reference pixel T_int error before trim, reported (transistors and controller) | no limit | 17.75 | % | tt | 17.75 | 24 | measured on the schematic (stretch) |
| Pixel-supply power, all 16 pixels sensing, 0.45 V (transistors) | at most 4 | 2.9282 | nW | tt | 2.9282 | 2.9282 | met on the schematic |
| Real-number model against the transistors, T_int at 500 pA | at most 3 | 0.27072 | % | slow | 0.010487 | 0.27072 | met on the schematic |
| Stretch: pixels fire in photocurrent order from 5 pA to 5 nA (model) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic (stretch) |
| Failures of the self-checking logic bench around the column model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs unknown after reset, in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing and DRC violations of the logic after the stock flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup or hold slack at the slow corner, 5% derate | at least 0 | 0.4675 | ns | tt | 0.4675 | 0.4675 | met |
| Worst setup or hold slack at the fast corner, 5% derate | at least 0 | 0.1571 | ns | tt | 0.1571 | 0.1571 | met |
| Pixels firing at 5.79 ms (50 pA, 0.55 V, code 15) and at 40 ms (5 pA) are reported before the frame time-out | at most 0 | 0 |  | tt | 0 | 0 | met |
| Ladder and V_th line settled after a supply ramp from zero, within the controller's power-up hold of 1048576 cycles at 1 MHz | at most 1048576 | 2.6285e+05 | us | slow | 295.55 | 2.6285e+05 | met on the schematic |
| V_th line error 40 us after reset release, where a 5 nA pixel crosses, as a share of VDD - V_tap, all 16 pixels resetting (transistors) | at most 0.5 | 1.5202 | % | fast | 0.45441 | 1.5202 | missed on the schematic |
| Outputs known and harvesting during and after rst_n, whatever fuse_code holds | at most 0 | 0 |  | tt | 0 | 0 | met |
| A row line that stays pulled low after its lock is served once and flagged | at most 0 | 0 |  | tt | 0 | 0 | met |
| A row whose column request never comes is locked and flagged | at most 0 | 0 |  | tt | 0 | 0 | met |
| Rows firing in the same cycle and while another is served are granted oldest first, lowest row on a tie | at most 0 | 0 |  | tt | 0 | 0 | met |
| fuse_code is latched when a frame starts | at most 0 | 0 |  | tt | 0 | 0 | met |
| Rows pending at the frame time-out are served, and pixels that never fired are locked | at most 0 | 0 |  | tt | 0 | 0 | met |
| One long start pulse gives one frame | at most 0 | 0 |  | tt | 0 | 0 | met |
| Every event_time lies 0 to 1 cycle after its row's firing cycle | at most 0 | 0 |  | tt | 0 | 0 | met |

The drawn pixel's own configuration, signoff/pixel.toml, ended SIGNOFF PASS in the same run: no DRC error in either deck, LVS matched, 2228.5 um2, a leakage off V_n of 0.42, 0.64 and 2.45 pA at tt, slow and fast on the extraction, and its planted layout fault caught by LVS.

The following table sets the rows that the drawn pixel moves beside the schematic's. The schematic figures come from `signoff sim signoff/dome_spike.toml BENCH --corner C` on commit 3f848b5, before the layout key was set and before vsp got its follower; the extracted figures come from the CI run above.

| Row | Schematic, tt / slow / fast | Extracted, tt / slow / fast |
|---|---|---|
| request_delay (at most 20 us) | 27.08 / 34.13 / 21.24 | 30.14 / 38.39 / 24.91 |
| comparator_noise (at most 2 mV) | 0.329 / 0.403 / 0.414 | 0.355 / 0.488 / 0.519 |
| harvest (at least 90%) | 99.95 / 99.998 / 97.76 | 99.95 / 99.998 / 97.76 |
| stability (at least 60 deg) | 64.3 / 78.8 / 62.3 | 62.8 / 78.0 / 61.3 |
| power at tt (at most 4 nW) | 2.86 | 2.93 |
| vth_line (at most 0.5%) | 0.52 at tt | 0.454 / 1.510 / 1.520 |
| function (faults) | not run | 0 / 0 / 0 |
| tint_accuracy (at most 10%) | not run | 6.03 / 9.27 / 8.64 |

The comparator's offset is 4.37 mV (one sigma over 10 samples at tt, schematic, `signoff sim ... comparator_noise --corner tt --samples 10`). Schematic column runs of this comparator were started with `--schematic` and ran past their 30-minute limit on a loaded machine, so the column rows have no schematic figure here.

The column now meets its function and T_int accuracy at tt, slow and fast on the extraction, with noise, harvest, stability, power, the ladder rows and the trim (1.75% worst after trim, 17.75 to 24% before). The real-number model agrees with the transistor pixel within 0.27% at 500 pA and runs the column bench's frame some 2,000 times faster, and the controller passes its logic bench, its reset test and the stock OpenROAD flow with positive slack at slow and fast. Three rows are missed. The request takes 24.9 to 38.4 us against 20 us, set by the first stage, whose out1 must travel from its clamp to the second stage's trip; the comparator is drawn as one group, which keeps out1, out2 and detect_n at 2.7 to 3.6 fF of wiring in 2229 um2. Under a uniform 500 pA every pixel fires since vsp got its follower, but FPN is 2.8 to 5.0% at tt and higher at slow and fast, where single pixels fire far too early in some mismatch samples. The V_th line error meets its 0.5% at tt only. doc/failures.rst keeps these with what is known of their causes, runs/ records the attempts, and doc/crossings.rst the crossed corners. The frame below is the column run at tt of the CI run, drawn by doc/plot_frame.py from its frame.txt: each pixel fires at its node's crossing of V_tap.

![One frame at tt](doc/column_frame_tt.png)

The controller routed by the stock flow is in doc/column_ctrl_layout.png (written by flow/picture.py through `make flow-plot`). The drawn pixel is shown below (doc/pixel_layout.png, written by doc/plot_layout.py through `make layout-plot`). The 22 x 22 um MIM of C_int sits over the devices, centred on the input pair, which is drawn as four units between two dummies. The rest of the comparator fills the row above the pair, and the vdd_pix, vsp and vdd_periph pfets sit in separate n-wells.

![The drawn pixel](doc/pixel_layout.png)

## 3. Operation

rst_n is asserted asynchronously and released through a two-flop synchroniser. After it the controller holds every pixel locked, so the whole column harvests, sets vth_code to the default code 8, and accepts start only after a power-up hold of 2^20 cycles (1.05 s at 1 MHz), sized from the ladder's settling after a supply ramp at the slow corner (262 ms with the n-well of every element) and at sf, 0 C (888 ms). start is synchronised and acts on its rising edge, and an edge that arrives during the hold starts a frame when the hold ends. On start the controller latches fuse_code onto vth_code, drops the lock lines, raises reset one cycle later for 8 cycles and precharges every request line.

Each pixel that fires pulls its row line low. The controller synchronises the row requests and stores each row's frame time at the clock edge that first samples it, so event_time lies 0 to 1 cycle after the request edge. It grants the oldest pending row (the lowest row on a tie), waits for the column request, locks the pixel, and precharges that row's line and the column line. Release is judged only on samples taken after the precharge ends, and both lines must read released on 4 samples in a row (a four-phase handshake with bounded waits). The event is then reported. A row whose column request or release does not come within 32 cycles is locked anyway and reported with event_flag. A frame ends when every row is served, or at the top of the 16-bit frame timer (65.5 ms at 1 MHz), where the rows still pending are served and every pixel that has not fired is locked.

A trim search starts on a rising edge of trim_start after the power-up hold, under a uniform reference light of 500 pA per pixel. Row 0 is the reference, and the other rows are locked again after each reset. For each bit of vth_code from the top, the controller sets the trial code, holds reset for 16,384 cycles so that the ladder and the V_th line recover from the code step at the slow corner, counts cycles from the release of reset to the reference's request, and keeps the bit if the count does not exceed trim_target. Of the last code kept and the next one up, the code whose count is closer to the target is given on trim_code, with trim_done high, for fusing. doc/trim_procedure.rst is the production procedure, and doc/datasheet.rst the datasheet.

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
