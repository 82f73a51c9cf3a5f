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

RESULTS_TABLE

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

The sign-off tool `signoff` must be installed, with ngspice, xschem, Icarus Verilog and the sky130A kit under PDK_ROOT. `make signoff` runs it on every configuration in signoff/, as CI does. Only a run that ends in SIGNOFF PASS is signed off. Every row that is not met yet, and every part that is not built yet, stands in signoff/pending with its reason, and CI prints that list.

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
