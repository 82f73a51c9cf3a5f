=================================================
dome-spike: 16-pixel time-to-first-spike column
=================================================

1. Description
==============

dome-spike is a hard column macro of 16 time-to-first-spike pixels on
SKY130 for a self-powered vision sensor. Each pixel integrates its
photocurrent on a 1 pF MIM capacitor from the pixel supply, fires when its
integrating node falls to a shared threshold V_th, is read out in firing
order, and is then locked into harvesting, with its photodiode delivering
current into the shared node V_EH. The photocurrent is read as

    I_ph = C_int (VDD - V_th) / T_int

where T_int runs from the release of reset to the pixel's row request.
The pixels run from a photovoltaic supply of 0.40 to 0.55 V, and
everything that only switches runs from a 1.62 to 1.98 V peripheral
supply. A synchronous controller on sky130_fd_sc_hd reads the pixels out
in firing order and runs the threshold trim search, whose result is fused
once in production.

The analog blocks are xschem schematics on the SKY130 kit. The pixel is
also drawn in Magic, and every column figure below comes from its C-only
extraction with the other blocks as schematics, unless a figure says
otherwise. A real-number SystemVerilog model of the column serves chip
simulation.

2. Block diagram
================

The diagram shows the signal flow through the column.

::

  iref, tail_code[2:0] --> tail_mirror --vbn---------------------------+
  vth_code[3:0] --> vth_ladder --tap--> vth_buffer --vth---------+     |
                                        load_bias --vbp, vsp, vcl-+--+  |
                                                                  v  v  v
  photodiode pd_k[i], pd_a[i] <---------------------------------> pixel[i], i = 0..15
                                                    veh <------- (locked pixels harvest)
  pixel[i] req_row_n[i] --> pullup (precharge, keeper) --> level_shifter --> req_row[i] -+
  pixel[*] req_col_n    --> pullup (precharge, keeper) --> level_shifter --> req_col ----+
                                                                                         v
  clk, rst_n, start, fuse_code, trim_start, trim_target ----------------------> column_ctrl
  reset, ack_row[15:0], lock_row[15:0], lock_col, vth_code <------------------- column_ctrl
  precharge_row[15:0], precharge_col <---------------------------------------- column_ctrl
  event_valid, event_flag, event_addr, event_time, ready, frame_done <-------- column_ctrl
  trim_code[3:0], trim_done <------------------------------------------------- column_ctrl

The blocks are listed in the following table.

============= ===================================================================
Block         Content
============= ===================================================================
pixel         1 pF cap_mim_m3_1, reset and mode switches, SR latch and drivers on
              vdd_periph, weak-inversion comparator on a 0.2 nA tail with a
              clamped first stage, a biased second stage and an output
              inverter, row and column request pull-downs
load_bias     replica first stage and OTA on vdd_periph driving the load gate
              line vbp, the clamp line vcl, and the second-stage supply vsp
              through a follower at about 110 nA
vth_ladder    96 diode-connected pfet_01v8_lvt elements in separate n-wells,
              4-level tap tree, V_th = VDD (1 - (34 + code) / 96)
vth_buffer    unity-gain OTA on vdd_periph, pfet pair with lvt cascodes on the
              pair gates, 9 nA tail, driving the V_th line
tail_mirror   I_tail = I_ref / (1 + tail_code), 0.2 nA at code 3 and 0.8 nA
pullup        precharge nfet and keeper on each request line
level_shifter vdd_pix to vdd_periph, inverting, no static current
column_ctrl   readout, frame control and trim search, 1 MHz
============= ===================================================================

3. Pins
=======

The column macro has the following pins. Signals marked 1.8 V swing from
0 to vdd_periph.

=================================== ========= ========= ====================================================
Pin                                 Direction Domain    Function
=================================== ========= ========= ====================================================
vdd_pix, vdd_periph, vss            supply              pixel supply, switching supply, ground
veh                                 inout     pixel     harvest node
iref                                input               tail reference current, 0.8 nA into the mirror
tail_code[2:0]                      input     1.8 V     tail current code, 3 for 0.2 nA
vth_code[3:0]                       input     1.8 V     threshold code, from column_ctrl
pd_k[15:0], pd_a[15:0]              inout     pixel     photodiode cathode (integrating node) and anode
reset                               input     1.8 V     clears every latch and precharges every V_n
ack_row[15:0]                       input     1.8 V     row grant
lock_row[15:0], lock_col            input     1.8 V     both high lock a pixel into harvesting
precharge_row[15:0], precharge_col  input     1.8 V     request line precharge
req_row[15:0], req_col              output    1.8 V     level-shifted requests, active high
vth                                 output    pixel     threshold line, for test
=================================== ========= ========= ====================================================

The controller column_ctrl has the following ports. Every signal is in
the 1.8 V domain.

=========================================== ========= =====================================================
Port                                        Direction Function
=========================================== ========= =====================================================
clk, rst_n                                  input     1 MHz clock, asynchronous reset with synchronous release
start                                       input     starts a frame on its rising edge after the power-up hold
fuse_code[3:0]                              input     fused threshold code, latched onto vth_code at frame start
trim_start                                  input     starts a trim search on its rising edge after the hold
trim_target[15:0]                           input     trim target count, 100 or more
req_row[15:0], req_col                      input     requests from the column
reset, ack_row, lock_row, lock_col          output    pixel controls
precharge_row[15:0], precharge_col          output    line precharge
vth_code[3:0]                               output    threshold code, 8 after reset
ready                                       output    idle and past the power-up hold
event_valid, event_addr[3:0],               output    one event for each served row, with the frame time
event_time[15:0]                                      of its request in cycles
event_flag                                  output    the row was locked without a column request, or its
                                                      lines never read released
frame_done                                  output    one-cycle pulse at the end of a frame
trim_code[3:0], trim_done                   output    result of the last trim search, to be fused
=========================================== ========= =====================================================

4. Operating conditions
=======================

The column is specified over the following conditions. The three
sign-off corners pair them as listed in section 6.

==================================== ======= ======= ======= =====
Parameter                            Minimum Typical Maximum Unit
==================================== ======= ======= ======= =====
Pixel supply vdd_pix                 0.40    0.45    0.55    V
Peripheral supply vdd_periph         1.62    1.80    1.98    V
Temperature                          0       27      70      C
Clock                                        1               MHz
Reference current iref                       0.8             nA
Tail code                                    3
V_EH while harvesting                        0.15            V
Photocurrent, fired and read         0.05            5       nA
==================================== ======= ======= ======= =====

5. Operation
============

5.1 Frames
----------

rst_n is asserted asynchronously and released through a two-flop
synchroniser. After it the controller holds every pixel locked, so the
whole column harvests, sets vth_code to the default code 8, and accepts
start only after a power-up hold of 2^20 cycles (1.05 s at 1 MHz). The
hold covers the ladder's settling after a supply ramp, 253 ms at the slow
corner (schematic, CI run of commit 343e8dc) and 888 ms at sf and 0 C
(schematic, crossed corners on commit dce7968, before the present buffer). start is synchronised and acts on its
rising edge, and an edge during the hold starts a frame when the hold
ends. On start the controller latches fuse_code onto vth_code, drops the
lock lines, raises reset one cycle later for 8 cycles and precharges every
request line.

Each pixel that fires pulls its row line low. The controller synchronises
the row requests and stores each row's frame time at the clock edge that
first samples it, so event_time lies 0 to 1 cycle after the request edge.
It grants the oldest pending row (the lowest row on a tie), waits for the
column request, locks the pixel, and precharges that row's line and the
column line. Both lines must then read released on 4 samples in a row
taken after the precharge, and the event is reported. A row whose column
request or release does not come within 32 cycles is locked anyway and
reported with event_flag. A frame ends when every row is served, or at the
top of the 16-bit frame timer (65.5 ms at 1 MHz), where the rows still
pending are served and every pixel that has not fired is locked.

A locked pixel's cathode is grounded and its anode is joined to V_EH, so
the photodiode delivers its current into V_EH until the next frame.

5.2 Trim search
---------------

A trim search runs under a uniform reference photocurrent, with row 0 as
the reference pixel, and starts on a rising edge of trim_start once the
power-up hold has ended. The other 15 pixels are locked again right after
each reset, so only the reference senses. For each bit of vth_code from
the top, the controller sets the trial code, holds reset for the settle
count so that the ladder tap and the V_th line recover from the code step,
counts cycles from the release of reset to the reference's synchronised
request, and subtracts its fixed synchroniser latency. The bit is kept if
the count does not exceed trim_target. The next code up is then measured
as well, and the code of the two whose count is closer to the target is
given on trim_code, with trim_done high, for fusing. The column then
harvests again. The search counts the reference pixel crossing alone, so
a frame at the fused code under the same light, in which all 16 pixels
cross together, counts a few cycles more (section 10). Section 10 gives
the production procedure.

6. Electrical characteristics
=============================

The three sign-off corners are given in the following table.

====== ======= ======= ========== ====== ===============
Corner Process vdd_pix vdd_periph Temp   Resistors, caps
====== ======= ======= ========== ====== ===============
tt     tt      0.45 V  1.80 V     27 C   typical
slow   ss      0.40 V  1.98 V     0 C    high
fast   ff      0.55 V  1.62 V     70 C   low
====== ======= ======= ========== ====== ===============

The following table gives every row of the specification at each corner,
from spec/table.md and spec/values.csv of the CI run of ``.ci/run`` on
commit 343e8dc (clean clone, empty HOME, 8 cores). In every transistor
figure the pixel is the C-only extraction of its layout and every other
block is its schematic (signoff words these "on the schematic"). The logic
figures come from Icarus and the stock OpenROAD flow, and the model figures
from the model and trim benches.

========================================= ========== ========= ========= ========= =========== =================
Characteristic                            Limit      tt        slow      fast      Source      Status
========================================= ========== ========= ========= ========= =========== =================
Column function, faults (50 pA to 5 nA)   0          0         0         0         extracted   met
T_int error, 50 to 500 pA, spread, code 8 10%        6.57%     8.48%     8.57%     extracted   met
T_int error, 50 to 500 pA, fused code     10%        7.74%     11.14%    10.03%    extracted   missed
T_int error, uniform 500 pA               10%        8.11%     10.14%    5.09%     extracted   missed at slow
Untrimmed FPN at 500 pA, one sigma        4%         3.38 to   3.42 to   4.59 to   extracted,  missed
                                                     4.79%     6.61%     6.41%     10 samples
Coarsest tap step, worst of 10 samples    4%         3.12%     3.14%     3.07%     schematic   met
Phase margin, worst loop                  60 deg     63.8 deg  78.8 deg  62.5 deg  extracted   met
Comparator noise over gain                2 mV       0.337 mV  0.458 mV  0.492 mV  extracted   met
Request delay at 1 nA, one pixel alone    20 us      31.23 us  39.85 us  26.98 us  extracted   missed
Harvest share at 1 nA, V_EH 0.15 V        90%        99.95%    99.998%   97.76%    extracted   met
Trimmed T_int error, search's last trial  4%         0%        0%        0.5%      extracted   met
Trimmed T_int error, frame at trim code   4%         1.5%      0.5%      1.5%      extracted   met
Untrimmed T_int error at 500 pA           reported   15.5%     16.0%     22.0%     extracted   reported
Pixel-supply power, all sensing           4 nW (tt)  2.26 nW   1.86 nW   59.0 nW   extracted   met at tt
Model against transistors, one pixel      3%         0.124%    0.176%    0.008%    model       met
Model against transistors, trim frame     3%         1.13%     1.39%     1.32%     model       met
Model order errors, 5 pA to 5 nA          0, stretch 0         0         0         model       met
V_th line error at a 5 nA crossing        0.5%       0.054%    0.437%    0.053%    extracted   met
Settling after a supply ramp              1,048.6 ms 1.25 ms   253.4 ms  0.08 ms   schematic   met
Logic bench failures                      0          0                             Icarus      met
Outputs unknown after reset               0          0                             Icarus      met
Flow routing and DRC violations           0          0                             flow        met
Worst setup or hold slack, 5% derate      0 ns                 0.468 ns  0.157 ns  flow        met
========================================= ========== ========= ========= ========= =========== =================

The first T_int row comes from the column bench, whose 16 photocurrents are
spread from 50 pA to 5 nA with one at exactly 500 pA, so its pixels cross
one after another, at the reset code 8. A trimmed part runs every frame at
its fused code instead: code 2 at tt and slow, and code 0, the smallest
swing, at fast. The second row is the same spread at the fused code, in
the trim bench's frame at the code its search found (row tint_fused), from
the CI run of ``.ci/run`` on commit 72fd153, whose circuit is that of the
table; it misses at slow and at fast (section 11). The third T_int row
comes from the uniform bench without mismatch, where all 16 cross at once.
The request delay comes from the delay bench, with one pixel at 1 nA and
the other 15 absent; in the whole column, with other pixels crossing and being read out, it is longer (about
50 us at slow for 500 pA under uniform light, in plain copies of the
uniform deck on the netlists of commit 343e8dc). The first trim row is the
count of the search's own last trial, in which the other 15 pixels are
locked and present on the trim bench only as their capacitance. The second
is the frame of step 6 of the trim procedure, at the fused code under the
same light with all 16 pixels on transistors and the controller in the
run. The FPN row has no figure at slow and fast because 2 samples at slow
and 1 at fast found no operating point; the figures given are those of the
other samples (section 8). The power row is set at tt only, and the
figures at slow and fast are given for information. The controller's own
cases in Icarus (dim pixels served, reset, stuck and mute rows, order,
fuse latch, time-out, start and event time) all end with no failure.

7. Supply currents
==================

The idle currents with all 16 pixels sensing and none firing come from the
power bench of the same CI run, averaged over 1 ms after reset release.
The peripheral figure is the whole vdd_periph current of the bench: load_bias
(about 110 nA of it in the vsp follower), the threshold buffer (11 nA), the
pixels' latches and drivers, the level shifters and the kit buffers that
the bench puts around the controller.

============================== ========= ========= =========
Supply                         tt        slow      fast
============================== ========= ========= =========
vdd_pix current, idle          5.01 nA   4.65 nA   107.3 nA
vdd_pix power, idle            2.26 nW   1.86 nW   59.0 nW
vdd_periph current, idle       143.7 nA  145.9 nA  395.9 nA
vdd_pix current during reset,  -0.03 nA  -0.16 nA  0.11 nA
above idle, each pixel
============================== ========= ========= =========

At fast the pixel supply current is dominated by the zero-bias leakage of
the lvt devices at 70 C and by the ladder string, whose current follows
the same leakage.

8. Typical curves
=================

The curves below come from the same CI run, drawn by doc/plot_datasheet.py
from its run folders. T_int against photocurrent is shown at the three
corners against the equation with that corner's measured C_int and tap
voltage. At high photocurrent the request delay adds to T_int, most at
slow.

.. image:: datasheet_tint.png

The untrimmed FPN at 500 pA over the 10 mismatch samples of each corner is
shown below. A cross marks a sample that found no operating point.

.. image:: datasheet_fpn.png

The request delay at 1 nA at the three corners is shown below.

.. image:: datasheet_delay.png

The trim search at 500 pA is shown below, with the code of each trial.

.. image:: datasheet_trim.png

The drawn pixel (2228.5 um2, with the 1 pF MIM over its devices) and the
routed controller from the stock flow are shown below.

.. image:: pixel_layout.png

.. image:: column_ctrl_layout.png

The model bench's own figures at the three corners, from the same CI run,
are given in the following table. The model runs the column bench's frame
(16 photocurrents from 50 pA to 5 nA) in about 0.09 s of CPU, against
several hundred seconds for the transistor column bench (doc/bench_times.rst).

=================================== ========== ========== ==========
Model bench                         tt         slow       fast
=================================== ========== ========== ==========
T_int at 500 pA, model              460.72 us  465.50 us  487.19 us
T_int at 500 pA, transistors        460.15 us  464.68 us  487.15 us
T_int in the trim frame, model      400.08 us  405.60 us  399.00 us
T_int in the trim frame, transistor 404.63 us  400.02 us  404.33 us
Model CPU on the column frame       0.082 s    0.089 s    0.083 s
CPU of the block runs               21.5 s     22.5 s     18.5 s
=================================== ========== ========== ==========

9. Column model
===============

model/column_model.sv is a real-number SystemVerilog model of the column
for chip simulation. Its digital ports are those of the transistor column
as column_ctrl sees them, so the controller connects to it unchanged. After
reset each pixel's node starts at vdd_pix and falls with its photocurrent
and the leakage off V_n,

    t_fire = C_int (vdd_pix - V_th(code)) / (I_ph + I_leak) + d(S),    S = (I_ph + I_leak) / C_int

where d(S) is the comparator delay from the crossing to the row line,
interpolated in log S between the measured points and held at the end
points outside them. A change of code or photocurrent before the firing
restarts the equation from the node's present voltage. A fired pixel pulls
its row line, and its column line once ack_row is high, and each line
reaches the controller after its line and shifter delay. A line reads
released while it is precharged. lock_row and lock_col together lock a
pixel, reset clears it, and a locked pixel delivers its photocurrent into
V_EH.

The model bench takes every parameter from block runs at the corner it
runs at, through the same netlists as the other benches, and writes them
into a parameter file that the model reads. The parameters come from the
runs in the following table.

======================== ==================================================================
Parameter                Block run
======================== ==================================================================
vdd_pix                  the corner's supply (the reset level that the equation assumes)
C_int                    replica pixel with its photodiode, held ramps of +-20 mV over
                         100 us, C = (I_down - I_up) / (2 dV/dt)
I_leak                   the same replica with V_n held at 0.78 vdd_pix
V_th at codes 0 to 15    operating point of the ladder, buffer and mirror at every code
d(S)                     pixel with its lines at 5 pA, 50 pA, 500 pA and 5 nA, released
                         from 40 mV above the line
row and column delay     row line starting to fall to req_row, and ack_row to req_col,
                         in the 5 nA run
======================== ==================================================================

At 5 pA the comparator trips about 1.7 mV above the line at tt and 12.7 mV
above it at fast (the fits of the CI run of commit 343e8dc), so d(S) is
negative at the slowest slopes. The bench
then simulates one transistor pixel at 500 pA with its lines and the
shared parts and compares T_int, runs a 5 pA to 5 nA frame of the model
with the real controller in Icarus and counts rows reported out of
photocurrent order or never reported, and runs the column bench's own
frame to time the model. The model's defaults are the tt fit, so that a
chip simulation without a parameter file runs at typical.

The model treats each pixel alone: d(S) comes from one pixel crossing with
the others absent, and nothing in the model loads the shared lines. In the
trim bench's frame, where all 16 pixels cross together under 500 pA, it
differs from the transistors by 1.1 to 1.4% (section 6).

10. Production trim
===================

The threshold code is trimmed once per column under a uniform reference
light of 500 pA per pixel, at 1 MHz, with trim_target at 400 counts and a
settle count of 16,384 cycles, and trim_code is fused. doc/trim_procedure.rst
gives the procedure, the origin of the settle count and the trim bench's
trials. At the default code the reference count lies 15.5 to 22% above the
target. The search's last trial lies within 0.5% of it, and the frame at
the fused code under the same light, with all 16 pixels crossing
together, within 1.5% (406, 402 and 406 counts at tt, slow and fast;
extracted pixel, CI run of commit 343e8dc).

11. Open items
==============

The following rows are missed, and each stands in signoff/pending with its
reason and its recorded attempts in runs/.

- T_int under uniform light at slow. With all 16 pixels at 500 pA the
  error is 10.14% at slow against 10%. One pixel alone takes about 42 us
  from its crossing to its request there, 7.9% of T_int, but about 50 us
  under uniform light, because the 16 second stages still pull vsp down by
  about 10 mV as they near their trip together (extracted pixel, plain
  copies of the uniform deck on the netlists of commit 343e8dc,
  runs/uniform_light.md).
- Request delay. The first stage needs 15 to 25 us to bring out1 from its
  clamp to the next stage's trip, and out1's wiring adds about 1.8 us per
  fF, so the request takes 27.0 to 39.8 us for one pixel alone against
  20 us, and longer in the whole column. It adds to every T_int at high
  photocurrent (section 8).
- Untrimmed FPN. 3 of the 10 samples at tt lie above 4%, slow and fast are
  worse, and 3 of the 30 samples find no operating point.
- T_int at the fused code. At fast the trim search fuses code 0, the
  smallest swing, and there the 50 pA pixel fires 10.03% early, because
  the lvt regeneration device and the cathode switch leak at 70 C. At slow
  it fuses code 2, whose swing is smaller than at code 8, so the 500 pA
  pixel's request delay makes it 11.14% late (trim bench, extracted pixel,
  CI run of commit 72fd153; row tint_fused, runs/fused_code.md).
- Crossed corner sf, 0 C and 0.40 V. load_bias has no loop gain there and
  the request takes 36.6 us (schematic pixel, crossed corners on commit
  55eaf14, doc/crossings.rst).
- Crossed corner ff, 70 C, 0.55 V with vdd_periph at 1.98 V. The load_bias
  loop has a phase margin of 56.8 deg there against 60.
