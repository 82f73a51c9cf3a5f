# Pixel comparator: attempts at the slow and fast corners

The pixel in cells/pixel.sch now carries a third comparator: a current-source load on the shared gate line vbp, held by the block load_bias, with a clamped first stage and a second stage whose trip also comes from load_bias. Its records come last. The first cut and the second comparator (an n-well servo, never installed) are kept above it. All figures are from the schematic.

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

## Third comparator: load on vbp (installed)

The first stage is an nfet_01v8_lvt pair (W8 L2, 16 um2 each) on a W2 L10 tail, with a cascode on the threshold side and a pfet_01v8_lvt load (W2.5 L20, 50 um2) on vbp behind a switch that opens in reset and lock. A diode-connected nfet_01v8_lvt (W0.42 L0.42) from out1 to the tail clamps out1, so out1 rests about 60 mV over its balance level and falls through it at the crossing. The second stage is a regular pfet (W0.42 L0.42) from the line vsp with a sink of about five tail units, and it drives the detect pull-down directly. load_bias holds a replica first stage, with both gates on vth, at the point where its clamp carries a reference current, through an OTA on vdd_periph and a source follower onto vbp. vsp comes from eight copies of the second stage at the replica's out1, so the second stage trips at the replica's balance level at every corner. In reset and lock out1 is lifted to vdd_pix and out2 is held low, and only the tail current flows.

Figures of the installed circuit, each from `signoff sim signoff/dome_spike.toml BENCH --corner C`:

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
| 17 | Replica's eight second stages as separate devices instead of m=8 (installed) | same nominal figures; the replica's mismatch now averages over eight devices |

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
