# Pixel comparator: attempts at the slow and fast corners

The pixel in cells/pixel.sch now carries a fourth comparator: the third comparator's current-source load on the shared gate line vbp, held by the block load_bias, with its clamp returned to a separate line vcl from load_bias and a trip reference that leaves the clamp nearly off at the trip. Its records come last. The first cut, the second comparator (an n-well servo, never installed) and the third comparator are kept above it. All figures are from the schematic.

## First cut (replaced)

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| delay_us (max 20) | 16.1, then 16.32 with gmin at 1e-18 | 32.4 with an ideal V_th in a scratch copy of the delay bench; 31.94 with the real ladder and gmin at 1e-18 | no firing | signoff sim delay, and a plain ngspice copy for slow |
| efficiency_pct (min 90) | 99.9 | 99.9 | 97.7 | signoff sim harvest |
| noise_mv (max 2) | 0.36 | 0.14 | 25.3, no balance point | signoff sim comparator_noise |
| sigma(V_os), 8 samples | 10.8 mV | | | signoff sim comparator_noise --samples 8 |

## Second comparator: attempts

Unless marked, each figure is from a plain ngspice run with an ideal V_th, on the schematic.

| No. | Change | Figure |
|---|---|---|
| 1 | n-well servo on the load (replica leakage mirrored x16 against a vbn-mirrored pull-down), load W4 L2, first-cut inverter | fires at fast (24.3 us); tt 37 us |
| 2 | servo target four times lower | slow 56.0 us (first stage 49.8 us), tt 23.7 us |
| 3 | pfet second stage on the servoed well with a fixed sink | slow 42.9 to 58.0 us; tt fired at reset release |
| 4 | pair W16 L0.5 | slow 59.2 us, tt 39.1 us |
| 5 | load W1 L2 | slow 45.7 us, tt 28.3 us |
| 6 | first-cut inverter on the servoed well | slow 27.6 us (first stage 21.5 us), tt 15.8 us |
| 7 | inverter pfet W1 | slow 18.3 us (first stage 9.5 us), sigma(V_os) 14.6 mV |
| 8 | load W1.5 L3 with the mirror gate dropped in reset | slow 21.7 us; the sensing pixel fired in the fast harvest bench |
| 9 | load W1.5 L3, pfet clamp on out1 released upward, out2 held low in reset | signoff sim: delay 15.50 / 18.68 (ideal V_th) / 16.21 us at tt / slow / fast; noise 0.72 / 0.50 / 0.32 mV; efficiency 99.88 / 99.92 / 97.69%; sigma(V_os) 3.0 mV over 5 samples at tt |
| 10 | inverter pfet W1.2 | slow 16.8 us, tt 17.3 us |

Offset attempts, 8 seeds at tt unless marked: load 2 um2 14.6 mV; load W2 L4 7.6 mV; pair 16 um2 with load 8 um2 7.6 mV, then 6.3 mV over 12 seeds; load W2 L4 with inverter W1.2 6.1 mV over 12 seeds (tt delay 16.55 us); attempt 9, 9.6 mV (3.0 mV over the 5 signoff samples).

Noise attempts on attempt 9 at tt: a 100 fF well capacitor 0.40 mV, 200 fF 0.379 mV, 400 fF 0.368 mV, 200 fF with inverter W1.2 0.374 mV but a tt delay of 17.9 us.

## Open points of the second comparator

- The n-well servo is a bias loop and needs its loop gain at fast in the stability bench.
- At slow the servo forward-biases the load's well by 0.35 to 0.39 V; the vertical pnp current that this draws is not in the models.
- One of five mismatch samples gives a noise estimate above 2 mV.
- At slow, out2 to the row request takes about 8.5 us against the 4 us planned for that part.

## Third comparator: load on vbp (replaced)

The first stage is an nfet_01v8_lvt pair (W8 L2, 16 um2 each) on a W2 L10 tail, with a cascode on the threshold side and a pfet_01v8_lvt load (W2.5 L20, 50 um2) on vbp behind a switch that opens in reset and lock. A diode-connected nfet_01v8_lvt (W0.42 L0.42) from out1 to the tail clamps out1, so out1 rests about 60 mV over its balance level and falls through it at the crossing. The second stage is a regular pfet (W0.42 L0.42) from the line vsp with a sink of about five tail units, and it drives the detect pull-down directly. load_bias holds a replica first stage, with both gates on vth, at the point where its clamp carries a reference current, through an OTA on vdd_periph and a source follower onto vbp. vsp comes from eight copies of the second stage at the replica's out1, so the second stage trips at the replica's balance level at every corner. In reset and lock out1 is lifted to vdd_pix and out2 is held low, and only the tail current flows.

Figures of the third comparator, each from `signoff sim signoff/dome_spike.toml BENCH --corner C`:

| Figure | tt | slow | fast |
|---|---|---|---|
| delay_us (max 20) | 29.84 | 29.05 | 18.81 |
| noise_mv (max 2) | 0.719 | 0.734 | 1.158 |
| efficiency_pct (min 90) | 99.95 | 99.998 | 97.76 |
| phase_margin_deg (min 60), worst loop | 79.6 (load_bias) | 81.6 (buffer) | 78.2 (load_bias) |
| sense_supply_na, harvest bench | 0.180 | 0.199 | 0.164 |

Attempts, in order. Unless marked, a figure is from a plain ngspice copy at slow, 1 mV/us or the photodiode at 1 nA, on the schematic; "ideal loop" means vbp from a behavioural loop around a replica, used only while choosing the topology.

| No. | Change | Figure |
|---|---|---|
| 1 | Fixed load W5 L10, pair W24 L0.66, diode clamp to the tail, lvt second stage from vsp, ideal loop | out1 at its balance level 29 us after the crossing, out2 40 us |
| 2 | Trip reference at half the load current | 12 / 31 us, but 13 mV early at 0.1 mV/us, because the replica's tail also sinks the reference |
| 3 | Pair W8 L2 in place of W24 L0.66 (same area) | out2 31 us once the early offset is taken out; the pair's width, not its area, sets the tail node's capacitance and the cascode pole |
| 4 | pfet clamp to ground on a replica gate line | needs its gate below ground at slow (0.3 V of gate drive for 20 pA); dropped |
| 5 | Tail boost from out2 (lvt W0.42 L0.5, W1 L0.5) | 37.7 / 45.9 us at slow, fired before the crossing at fast; dropped |
| 6 | lvt regeneration W0.42 L0.5 | its leakage pulled out1 down at rest, and at fast out1 passed its balance level 1.4 us before the crossing; L1 kept |
| 7 | load_bias with a transistor OTA; vsp follower as one W3.36 device | trip 60 mV below the replica's level (narrow-width effect); now eight W0.42 copies |
| 8 | Trip reference fed from vbp | a second stable state at fs 0.40 V (vbp at its top, out1 at the tail); reference now from vbn, and a matching sink takes it back out of the replica's tail |
| 9 | lvt second stage from vsp | vsp fell to 0.18 V at fast, too low to drive the detect pull-down; no firing within 120 us |
| 10 | Regular pfet second stage | vsp about 1 V at slow; fires at every corner, 43 / 49 / 50 us from the crossing to detect_n at slow / tt / fast |
| 11 | Second-stage sink of five tail units (W4 L2), 40 units in the vsp follower | second stage 2 us instead of 10; signoff sim delay: 28.49 / 29.12 / 2.71 us at slow / tt / fast; noise 0.83 / 0.86 / 1.93 mV; 3 of 10 mismatch samples at tt had no balance point within 60 mV |
| 12 | More reference current (nfet L8 and L11 in place of L14) | 20.6 and 23.9 us at slow, but at fast the replica's out1 sat at the rail and the pixel fired at reset release; dropped |
| 13 | Clamp returned to an ideal copy of the replica's tail instead of the pixel's own tail (scratch only) | 21.6 us at slow, 10.1 us at tt, fired early at fast; needs a sinking line driver and a third loop, not built |
| 14 | Reference diode L1.0 (more first-stage gain) | signoff sim delay 29.73 / 30.32 / 22.22 us at slow / tt / fast; noise at fast printed nothing (no continuous balance point, the tail feedback of the clamp gives hysteresis there); bias loop 60.7 degrees at fast |
| 15 | Reference diode L1.5, compensation 2.45 pF | the table above |
| 16 | Clamp and second stage W0.84 L0.84, load W5 L10 (scratch) | fires correctly at sf 0 C 0.40 V (6.5 us to detect_n), but 31.7 / 36.6 / 28.4 us at slow / tt / fast, the pixel-to-pixel offset no smaller (sigma of the difference 15 mV over 10 samples), and no balance point at fast in the noise bench; not installed |
| 17 | Replica's eight second stages as separate devices instead of m=8 (kept) | same nominal figures; the replica's mismatch now averages over eight devices |

Offset, `signoff sim signoff/dome_spike.toml comparator_noise --corner tt --samples 10` (each sample has its own load_bias, so the figure holds the replica's offset as well as the pixel's): 8 of the 10 samples have a balance point within 60 mV of the threshold, with offsets of -16.6 to 54.8 mV and a sigma of 23.2 mV (the other two have none, so a pixel of theirs would fire at reset release or not at all). With two pixels on one load_bias (a scratch bench, 10 samples at tt), the pixel-to-pixel difference has a sigma of 23.2 mV over 9 samples, about 16 mV for one pixel, and the rest of the spread is common to the column.

Crossed corners, from a scratch configuration outside signoff/ with the same benches (fs at 70 C with vdd_periph 1.62 V and low res and cap, sf at 0 C with 1.98 V and high res and cap):

| Figure | fs, 70 C, 0.55 V | fs, 70 C, 0.40 V | sf, 0 C, 0.40 V |
|---|---|---|---|
| delay_us | 40.42 | a false row request at 10.1 us, 164 us before the crossing | the row request 112 us before the crossing |
| noise_mv | 0.758 | 0.635 | 0.306 |
| phase_margin_deg | 74.8 (load_bias) | 72.4 (load_bias) | no unity-gain crossing in the load_bias loop (vbp at its lower end) |
| efficiency_pct | 97.84 | not run | 99.995 |

At fs 0.40 V the row request does not come from the pixel. Probed in a copy of that run, detect_n stays at 1.62 V and out2 at 6 mV after reset, while the row level shifter's output sits between 0.6 and 0.9 V with its input line at 0.40 V, and the measure takes its first pass over half of vdd_periph. At sf 0.40 V the pixel itself fires: out2 rises from about 96 us, 120 us before the crossing, with vbp at ground, where the load_bias loop has no gain left. A load of W7 L7 keeps the replica regulated there (a scratch copy at sf, 0.40 V) but the pixel still fired 29 us early, and with clamp and second stage at W0.84 L0.84 it fired correctly (attempt 16). The cause has not been simulated apart.

What is still open:

- request_delay misses its 20 us at tt and slow. The first stage takes 15 to 25 us to bring out1 to its balance level: out1 hangs on the tail node, which follows V_n until the crossing and lags it. A stiff clamp line (attempt 13) would halve the time at tt but not reach 20 us at slow.
- The offset is several times the 4 mV planned, and two of ten samples have no balance point within 60 mV. Larger clamp and second-stage devices did not reduce the pixel-to-pixel part (attempt 16). The first suspect is the threshold side's low effective transconductance while the tail node follows V_n, which magnifies the load's and the tail's mismatch; it has not been simulated apart.
- At sf 0 C 0.40 V the pixel fires before its crossing, and at fs 70 C 0.40 V the row level shifter gives a false request (above).
- In reset the pixel draws 0.32 nA from vdd_pix at tt and 0.09 nA at fast beside the 1 nA photocurrent, about its tail current (a scratch transient with the pixel on its own supply). No clamp joins vdd_pix to ground any more.

## Fourth comparator: clamp line and a high-gain trip (installed)

The third comparator tripped where its clamp still carried about 61 pA, a third of the 176 pA tail at tt, and that current ran into the tail node. At the trip the pair carried only 55 and 60 pA, out1 was a diode node, and out1 moved 1.65 mV per mV of V_n (DC sweep of a scratch copy at tt). The clamp's and the second stage's mismatch therefore reached the input almost unattenuated. Two changes were made.

- The trip reference in load_bias is eight units of the clamp's own size (nfet_01v8_lvt W0.42 L0.42) in parallel, fed with the same reference current. At the trip the clamp carries one eighth of that current, 3 to 6 pA, so out1 is a high-impedance node there and the first stage's gain at the trip is 10 to 16 (DC sweeps of scratch copies at tt).
- The clamp no longer returns its current into the pixel's tail, where it took current from the pair. It returns through a switch (open in reset and lock) to a new line vcl, which load_bias holds one cascode drop under vdd_pix with an nfet_01v8_lvt follower from vdd_periph and four sinks of five tail units. The replica's clamp and the eight trip units return to the same line, so the trip tracks vcl at every corner and the pixel's out1 equals the replica's at balance.

The higher gain of the replica stage left the load_bias loop at 34.7 degrees at tt, so the OTA's input pair is now W1 L1 (less gate on the replica's out1) and the compensation capacitor is 50 x 50 um.

The pixel and load_bias each gained a port, vcl, after vsp. spice/column.spice and the delay, comparator_noise, stability, harvest, cint_replica and pixel_leakage benches pass it, with a 65 fF wire estimate in the column, the delay bench and the stability bench.

The following figures of the installed circuit each come from `signoff sim signoff/dome_spike.toml BENCH --corner C`. The delays include the level shifter change described under the crossed corners, which added 0.31 us at slow (33.82 us before it) and nothing at tt and fast.

| Figure | tt | slow | fast |
|---|---|---|---|
| delay_us (max 20) | 27.08 | 34.13 | 21.24 |
| noise_mv (max 2) | 0.329 | 0.403 | 0.414 |
| efficiency_pct (min 90) | 99.95 | 99.998 | 97.76 |
| phase_margin_deg (min 60), worst loop | 64.3 (load_bias) | 78.8 (load_bias) | 62.3 (load_bias) |
| sense_supply_na, harvest bench | 0.254 | 0.260 | 0.235 |

Offset, `signoff sim signoff/dome_spike.toml comparator_noise --corner tt --samples 10`: every sample has a balance point, the offsets run from -8.0 to 8.2 mV with a sigma of 4.37 mV (load_bias's own offset included), and the noise estimate runs from 0.21 to 0.71 mV.

The pixel's supply current while sensing rose from 0.180 to 0.254 nA at tt, because each pixel's load current (about 85 pA at rest) now leaves through vcl instead of flowing back through the tail.

Attempts, in order. Each figure is from `signoff sim` of the delay, comparator_noise or stability bench on a scratch copy of the cells (the same benches, with vcl passed where the cells have it), or from a plain ngspice copy where marked, on the schematic.

| No. | Change | Figure |
|---|---|---|
| 1 | Trip reference as eight clamp units, clamp still on the tail | delay 37.80 / 36.11 us at tt / slow; sigma(V_os) 3.4 mV over 10 samples at tt, every sample balanced |
| 2 | As 1 with three units | delay 33.50 / 32.11 us at tt / slow |
| 3 | As 1 with clamp and units L4, to lift out1 and keep the cascode in saturation | trip at 0.28 V at tt, cascode drain-source still under 70 mV; delay 39.44 us at tt |
| 4 | Probe of attempt 1 at tt (plain ngspice copy of the delay run) | at the crossing the clamp put 48 pA into the tail, the pair carried 54 and 59 pA, out1 sat 80 mV over the trip, and the charge balance gave about 6 fF on out1 |
| 5 | Clamp returned to an ideal copy of the replica's tail through a hold switch (plain ngspice copy of the delay runs, scratch only, replica clamp left on its own tail) | 24.0 / 25.5 us at tt / slow with eight units, 14.9 us at tt with three; part of this is an early trip, since the replica still lost its clamp current to its tail |
| 6 | Regular nfet clamp and units to ground through a hold switch | trip at 0.169 V at tt and 0.259 V at slow, cascode in triode at tt; dropped |
| 7 | Clamp, replica clamp and eight units on the vcl line | pixel and replica out1 equal at balance; delay 26.84 / 33.60 / 23.09 us at tt / slow / fast; sigma(V_os) 4.18 mV over 10 samples, every sample balanced; noise 0.325 mV at tt; load_bias 34.7 degrees at tt |
| 8 | As 7 with three units | delay 21.19 / 29.37 us at tt / slow; sigma(V_os) 12.3 mV over 9 samples, one with no balance point |
| 9 | As 7 with five units | delay 31.44 us at slow |
| 10 | As 8 with a second-stage sink of ten units and the detect pull-down W2 | delay 37.03 us at slow |
| 11 | As 7 with the detect pull-down W2 | delay 34.27 us at slow |
| 12 | As 7 with the regeneration device L0.5 | delay 33.21 us at slow |
| 13 | As 7 with the OTA pair W1 L1 | load_bias 44.6 / 68.1 / 42.2 degrees at tt / slow / fast |
| 14 | As 7 with the compensation capacitor 50 x 50 um | 55.5 / 73.9 / 51.1 degrees |
| 15 | 13 and 14 together (installed) | 64.3 / 78.8 / 62.3 degrees; delay 27.08 / 33.82 us at tt / slow |

A plain ngspice copy of attempt 7's delay run at slow splits its 33.2 us as follows: out1 reaches the trip 23.3 us after the crossing, out2 reaches 0.2 V 5.4 us later, detect_n falls 3.2 us after that, and the row line and level shifter take 1.3 us. At the crossing out1 is still 34 mV over the trip with 21 pA in the clamp, and the current that pulls out1 down grows by only about 1 pA/us after the crossing, on about 6 fF.

With the whole column, `signoff sim signoff/dome_spike.toml power --corner tt` gives 2.86 nW from the pixel supply (6.36 nA idle, at most 4 nW) and a reset charge of 0.442 pC, the same as before the change, so reset draws no new current.

Crossed corners, from `signoff sim` of a configuration kept outside signoff/ with the same benches (fs at 70 C with vdd_periph 1.62 V and low res and cap, sf at 0 C with 1.98 V and high res and cap). The fs figures include the level shifter change below, the sf figure does not.

| Figure | fs, 70 C, 0.55 V | fs, 70 C, 0.40 V | sf, 0 C, 0.40 V |
|---|---|---|---|
| delay_us | 26.26 | 29.29 | the row request 140 us before the crossing |

At sf 0.40 V the load cannot carry the replica's half tail even with vbp at ground, so the load_bias loop sits at its lower end with the replica's out1 at 0.077 V and vsp set from that level. The pixel's own load then carries less than its starved threshold-side device, out1 falls onto vcl about 150 mV before the crossing, and the second stage fires (plain ngspice copy of the run). A load of W5 L10 (four times the W/L, same area) fired earlier still, 175 us before the crossing (`signoff sim` of a scratch copy). The load needs more drive at sf and 0 C than its gate line can give from ground.

At fs 0.40 V the false request came from the level shifters, not from the pixel: with the line idle at 0.40 V the shifter's input inverter stayed at 0.33 V, because its lvt pfet (Vsg = 0) leaked 4.8 nA while the regular nfet passed only 1.4 nA with 0.40 V on its gate, and the output sat between 0.2 and 0.9 V. The input pull-down in cells/level_shifter.sch is now an nfet_01v8_lvt W1.4 L0.15. On the shifter alone (plain ngspice, input from 0.40 V through 10 kohm onto 0.7 pF, 200 ns fall) this brings the idle inverter output from 0.335 V to 0.046 V at fs 0.40 V and moves the delay at slow from 1.56 to 1.76 us. Wider pull-downs (lvt W2, W4) gave 20 and 7 mV at fs and 1.89 and 2.31 us at slow, a regular nfet W0.84 or a longer pfet (L1.3) did not hold the output low at fs, and a regular nfet in place of the lvt hold pull-down held it but took 8.5 us at slow.

What is still open:

- request_delay misses its 20 us at every corner. The first stage takes about 23 us at slow to bring out1 to the trip, because out1 still lags its balance level by 34 mV at the crossing and only the pair's growing differential current (about 1 pA/us into 6 fF) pulls it down. Three trip units instead of eight gave 21.2 us at tt but 29.4 us at slow and 12 mV of offset. The second stage and detect pull-down add about 8.6 us at slow against the 2 us budgeted.
- At sf 0 C 0.40 V the pixel fires before its crossing (above).
- The power bench's vth_line row, 0.521% (at most 0.5) at tt, is missed. No figure of that row exists for the third comparator, so it is not known whether the change moved it.

## Drawn pixel: one comparator group (installed)

The column benches simulate the pixel's C-only extraction, and the earlier drawing, with the comparator at the row ends next to spines in the cell's margin, put 10.2 fF of wiring on out1, 15.2 fF on out2 and 17.9 fF on detect_n. The request then took 56.94 us at tt and 80.75 us at slow (CI run on commit b91a3ae). The schematic and its devices are unchanged by the attempts below, which move only placement and wiring in layout/pixel.tcl.

Each wiring figure is the sum of the extracted capacitors on the node, in fF, from `signoff run signoff/pixel.toml` on a draft of the layout (extraction). The delays come from `signoff sim signoff/dome_spike.toml delay --corner C` on the same draft (extraction).

| No. | Change | out1 / out2 / detect_n | Area | Delay |
|---|---|---|---|---|
| 1 | Comparator as one group: pair in the second row, all other comparator devices in the row above on their own n-well segments, each fast node joined across that row by a riser | 7.60 / 7.79 / 5.09 | 3617 um2 | |
| 2 | Logic rows moved beside the input switches and the pair; pair with the threshold units in its middle and the cascode riser between them | 6.40 / 5.98 / 4.79 | 2675 um2 | |
| 3 | Gate contacts below on M17, M49, M18, M22 and M23, so out1 and detect_n stay under the row and out2 above it, with no riser; diode M13 joined on the spot | 4.79 / 4.88 / 3.31 | 2682 um2 | |
| 4 | Gaps between devices and to taps 0.35 um instead of 0.6 um | 4.53 / 4.57 / 3.69 | 2496 um2 | |
| 5 | No taps at the ends of the first-stage segment | 3.99 / 4.38 / 3.69 | 2375 um2 | |
| 6 | Row gap 0.6 um instead of 0.8 um (0.5 um broke met1.2 at the pfet gate contacts drawn below); detect pull-down first in its segment | 3.91 / 4.04 / 4.16 | 2274 um2 | |
| 7 | vbn spine on the right, away from out1 (not kept: vss and vdd_pix took its track) | 3.84 / 4.04 / 4.16 | 2303 um2 | |
| 8 | Sources and drains on a well net strapped to the tap beside them, so vsp needs no riser next to out2 | 3.91 / 3.49 / 4.10 | 2245 um2 | |
| 9 | No other track within two tracks of a fast node, where one was allowed on the second | 3.74 / 3.39 / 3.93 | 2303 um2 | 35.20 us at tt |
| 10 | out2 on metal2 inside the row, 1.6 um over its base, instead of in the channel above | 3.75 / 2.68 / 3.40 | 2229 um2 | |
| 11 | MIM 0.6 um further left, clear of the cascode riser (commit 1ebb241; cascode node 4.19 fF) | 3.70 / 2.68 / 3.40 | 2229 um2 | 34.80 us at tt, 46.29 us at slow |
| 12 | No n-tap at the load's drain end (not kept: Magic's LU.3 finds p-diffusion 15 um from an n-tap) | 3.58 / 2.68 / 3.41 | 2186 um2 | |
| 13 | M14 and M15 swapped, so out2 does not start over an out1 contact (not kept: 0.16 fF from ack_n onto out2) | 3.56 / 2.89 / 3.40 | 2229 um2 | |
| 14 | Three free tracks beside a fast node (not kept) | 3.61 / 2.68 / 3.33 | 2258 um2 | |
| 15 | MIM centred on the pair, so all six units lie under it alike, instead of ending between M9a and M9b (installed, commit 1770c48; cascode node 4.82 fF) | 3.60 / 2.70 / 3.40 | 2229 um2 | 34.96 us at tt, 46.36 us at slow |

The same delay bench at tt gives 23.10 us on the schematic, which carries no wiring (`--schematic`). To place the remaining 11.7 us of attempt 11, the bench was run on a scratch copy of signoff/dome_spike.toml whose pixel is set, through `extracted`, to the extraction of that attempt less the wiring named below. All figures are at tt.

| Wiring removed from the extraction | Delay |
|---|---|
| none | 34.80 us |
| out1, 3.70 fF | 28.21 us |
| out2, 2.68 fF | 32.58 us |
| cascode, 4.19 fF | 33.23 us |
| detect_n, 3.40 fF | 34.81 us |
| out1 to out2 only, 0.16 fF | 33.90 us |
| out1 to vbn, vbp and vsp only, 0.82 fF | 33.56 us |

out1 costs about 1.8 us per fF and its coupling to out2 about 5.6 us per fF, because the second stage's gain multiplies it. That coupling lies inside M14 and M17, between each gate and the contact beside it. detect_n is fast enough from its 1.8 V pull-down that its wiring does not show.

## The vsp line

Under uniform light all 16 second stages trip together, and vsp, the node of load_bias's 40-unit current source, could not supply them (doc/failures.rst 1.20). The record below continues the numbering of the request-delay attempts; figures are on the extracted pixel of the compact layout.

| No. | Change | Figure | Run |
|---|---|---|---|
| 48 | vsp driven by an lvt source follower whose level diode sits in series with the replica second stages, and 3.2 pF on vsp so that one pixel's switching does not step the others' out1 (doc/failures.rst 1.22) | request_delay 30.14 / 38.39 / 24.91 us at tt / slow / fast; column 0 faults at every corner, T_int error 6.03 / 9.27 / 8.64% | the CI run of `.ci/run` on commit dce7968 |
| 49 | the follower at about 110 nA from its own sink diode (ten times the level diode's current, at its density), with the threshold buffer moved to vdd_periph, so that 16 pixels crossing together neither sag vsp by more than about 10 mV nor pull the V_th line (doc/failures.rst 1.24) | request_delay 31.34 / 41.14 / 27.00 us at tt / slow / fast; column T_int error with a pixel at 500 pA 6.51 / 8.76 / 8.49%; under uniform light 8.11 / 10.44 / 5.12% | `signoff sim signoff/dome_spike.toml delay`, `... column` and `... uniform --samples 0` at each corner on commit d6c5186 |
