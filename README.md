# dome-spike

dome-spike is a hard column macro of 16 Time-to-First-Spike pixels on SKY130 for a self-powered vision sensor. Each pixel integrates its photocurrent on about 1 pF, fires when its integrating node falls to a shared threshold, is read out in firing order, and then locks its photodiode into harvesting onto the shared node V_EH. The photocurrent is encoded as I_ph = C_int (VDD - V_th) / T_int. The pixels run from a photovoltaic supply of 0.40 to 0.55 V, and everything that only switches runs from a 1.62 to 1.98 V peripheral supply.

The analog blocks are xschem schematics on the SKY130 kit, the column above them is hand-written SPICE, and the readout controller is synthesisable SystemVerilog that runs inside the column benches through ngspice's d_cosim.

## 1. Block diagram

```
 iref, tail_code[2:0] --> tail_mirror --vbn-----------------------+
 vth_code[3:0] --> vth_ladder --tap--> vth_buffer --vth------+    |
                                                             v    v
 photodiode (bench) pd_k[i], pd_a[i] <--------------------> pixel[i], i = 0..15
                                               veh <------- (locked pixels harvest)
 pixel[i] req_row_n[i] --> pullup (precharge, keeper) --> level_shifter --> req_row[i] -+
 pixel[*] req_col_n    --> pullup (precharge, keeper) --> level_shifter --> req_col ----+
                                                                                        v
 clk, rst_n, start, fuse_code ----------------------------------------------> column_ctrl
 reset, ack_row[15:0], lock_row[15:0], lock_col, vth_code <------------------ column_ctrl
 precharge_row[15:0], precharge_col <---------------------------------------- column_ctrl
 event_valid, event_addr[3:0], event_time[15:0], ready, frame_done <--------- column_ctrl
```

## 2. Results

The table below is spec/table.md of the CI run of `.ci/run` on commit 0762b3e, in a clean clone. Every figure in it comes from the schematic, and the run ended SIGNOFF OPEN: every row that it did not meet stands in signoff/pending.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Column function at typical, 50 pA to 5 nA (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Column function at every corner, 50 pA to 5 nA (transistors) | at most 0 | 16 |  | fast | 0 | 16 | missed on the schematic |
| Worst T_int error against C_int(VDD - V_th)/I_ph, 50 to 500 pA (transistors) | at most 10 |  | % |  |  |  | not measured |
| Untrimmed FPN at a uniform 500 pA, sigma over 16 pixels / mean T_int (transistors, mismatch) | at most 4 |  | % |  |  |  | not measured |
| Stretch: untrimmed FPN of 2% (transistors, mismatch) | at most 2 |  | % |  |  |  | not measured (stretch) |
| Coarsest V_th tap step over the 16 trim codes, as a share of VDD - V_th (transistors, mismatch) | at most 4 | 3.124 | % | slow sample 1 | 2.7394 | 3.124 | met on the schematic |
| Worst phase margin of every feedback loop, at its real load (transistors) | at least 60 | 77.022 | deg | tt | 77.022 | 79.012 | met on the schematic |
| Comparator output noise 1 Hz to 10 MHz over DC gain, an estimate from .noise (schematic) | at most 2 | 25.345 | mV | fast | 0.13636 | 25.345 | missed on the schematic |
| Threshold crossing to the 1.8 V row request edge at 1 nA (transistors) | at most 20 |  | us |  |  |  | not measured |
| Share of a locked pixel's 1 nA photocurrent delivered into V_EH at 0.15 V (transistors) | at least 90 | 97.685 | % | fast | 97.685 | 99.923 | met on the schematic |
| Reference pixel T_int at 500 pA after trim, against the target count (transistors and controller) | at most 4 |  | % |  |  |  | not measured |
| Reference pixel T_int error before trim, reported (transistors and controller) | no limit |  | % |  |  |  | not measured (stretch) |
| Pixel-supply power, all 16 pixels sensing, 0.45 V (transistors) | at most 4 | 2.542 | nW | tt | 2.542 | 2.542 | met on the schematic |
| Real-number model against the transistors, T_int at 500 pA | at most 3 |  | % |  |  |  | not measured |
| Stretch: pixels fire in photocurrent order from 5 pA to 5 nA (model) | at most 0 |  |  |  |  |  | not measured (stretch) |
| Failures of the self-checking logic bench around the column model | at most 0 |  |  |  |  |  | not measured |
| Outputs unknown after reset, in Icarus | at most 0 |  |  |  |  |  | not measured |
| Routing and DRC violations of the logic after the stock flow | at most 0 |  |  |  |  |  | not measured |
| Worst setup or hold slack at the slow corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst setup or hold slack at the fast corner, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Pixels firing at 5.79 ms (50 pA, 0.55 V, code 15) and at 40 ms (5 pA) are reported before the frame time-out | at most 0 | 0 |  | tt | 0 | 0 | met |
| Ladder and V_th line settled after a supply ramp from zero, within the controller's power-up hold of 32768 cycles at 1 MHz | at most 32768 | 22206 | us | slow | 670.45 | 22206 | met on the schematic |

A row that gave no value at one corner shows as not measured above. The following table gives the figures of those rows at each corner, from the same run.

| Row | tt | slow | fast |
|---|---|---|---|
| tint_accuracy (at most 10%) | 5.56% | 7.35% | no pixel fires |
| fpn (at most 4%, 10 samples) | 3.94 to 25.7% | 4.84 to 160.7% | no pixel fires |
| request_delay (at most 20 us) | 16.08 us | no request within the bench | no pixel fires |

After that run the delay and harvest benches were given the ladder's gmin setting, without which the ladder tap sits at 58 mV at slow. `signoff sim signoff/dome_spike.toml delay harvest --corner C` then gave a delay of 16.32 us at tt and 31.94 us at slow, with no firing at fast, and a harvest share of 99.95, 99.998 and 97.76% at tt, slow and fast, from the schematic.

The first-cut pixel works at tt and slow but not at fast, where the comparator's lvt pfet load leaks more than the tail carries. Its comparator offset is too large for the FPN row, and under mismatch a pixel can fire at reset release. doc/failures.rst keeps these with their causes, and runs/ records the attempts at a second comparator. The frame below is one column run at tt from the same CI run.

![One frame at tt](doc/column_frame_tt.png)

## 3. Operation

After rst_n the controller holds every pixel locked, so the whole column harvests, and it accepts start only after a power-up hold of 32,768 cycles, sized from the ladder's settling after a supply ramp at the slow corner. On start it drops the lock lines, raises reset one cycle later for 8 cycles and precharges every request line. Each pixel that fires pulls its row line low. The controller synchronises the row requests, stores each row's frame time at its synchronised edge, grants the oldest pending row, waits for the column request, reports the event and locks the pixel. It then precharges that row's line and the column line and waits for both to read released (a four-phase handshake with bounded waits). A frame ends when every row is served, or at the top of the 16-bit frame timer (65.5 ms at 1 MHz).

The controller has the following ports. Every signal is in the 1.8 V domain.

| Port | Direction | Function |
|---|---|---|
| clk, rst_n | input | 1 MHz readout clock, asynchronous reset |
| start | input | starts a frame when ready is high |
| fuse_code[3:0] | input | threshold code, driven onto vth_code |
| req_row[15:0], req_col | input | level-shifted row and column requests, active high |
| reset | output | clears the pixel latches and precharges V_n |
| ack_row[15:0] | output | row grant |
| lock_row[15:0], lock_col | output | both high lock a pixel into harvesting |
| precharge_row[15:0], precharge_col | output | request line precharge, per line |
| vth_code[3:0] | output | threshold ladder code |
| ready | output | idle and past the power-up hold |
| event_valid, event_addr[3:0], event_time[15:0] | output | one event per served row: row and frame time in cycles |
| frame_done | output | one-cycle pulse at the end of a frame |

## 4. Use

Two commands do all set-up. The first runs the main job, one frame of the whole column at the typical corner, and writes doc/column_frame_tt.png. The second runs the project's own tests.

```
make main
make test
```

The sign-off tool `signoff` must be installed, with ngspice, xschem, Verilator, Icarus Verilog and the sky130A kit under PDK_ROOT. The project needs signoff, and it installs the Python packages it uses itself. `make signoff` runs it on every configuration in signoff/, as CI does. Only a run that ends in SIGNOFF PASS is signed off. Every row that is not met yet, and every part that is not built yet, stands in signoff/pending with its reason, and CI prints that list.

## 5. Files

The repository is laid out as follows.

| Folder | Content |
|---|---|
| cells/ | xschem schematics of the leaf blocks: pixel, vth_ladder, vth_buffer, tail_mirror, pullup, level_shifter |
| spice/ | column.spice (16 pixels and the shared parts), photodiode.spice (bench model) |
| rtl/ | column_ctrl.sv, the readout and frame controller |
| benches/ | ngspice decks, the shared column rig and the column figures script |
| signoff/ | sign-off configuration, the copy of the locked limits, pending items |
| tests/ | own tests, cases/, fixtures/, faults/ |
| doc/ | design review, design failure notes, bench times, plots |
