# T_int at the fused trim code

Row tint_fused (at most 10% at tt, slow and fast, and at ff, 70 C, 0.55 V with vdd_periph at 1.98 V in crossings/crossings.toml). After production trim a part runs every frame at its fused code. At fast the trim search fuses code 0, 34/96 of vdd_pix, the smallest swing of the range (0.195 V at 0.55 V). In every run below the pixel is the C-only extraction of the drawn pixel and every other block its schematic, with the controller verilated in d_cosim, unless the run says schematic.

## Before the repair

On the netlists of commit e5a3452, the column bench with fuse_code 0 (a scratch copy of benches/column.sp with `.param fuse_code=0` after the rig, in a scratch configuration with the sign-off corners and ff_hot_high):

| Figure | fast | ff, 70 C, 0.55 V, 1.98 V |
|---|---|---|
| 50 pA pixel, T_int against the equation | 3421.6 us against 3808.4 us, 10.16% early (as reported with the fault; 3425 cycles in the scratch run) | 3360.9 us, 11.75% early (as reported with the fault) |
| 50 pA pixel alone, no grant path (scratch deck), schematic pixel | 16.40% early, V_n 23.7 mV above the V_th line at the request | 17.75% early, 25.9 mV above |
| the same, extracted pixel | | 11.56% early (with the grant path) |
| request delay, delay bench | 26.98 us | |

Plain copies of the single-pixel deck (50 pA, code 0, schematic pixel, at ff_hot_high) placed the cause:

- With the regeneration device M14 (lvt, W 0.42, L 1, gate on out2) disconnected from out1, the pixel requests with V_n 1.1 mV above the line against 25.9 mV. At 70 C and ff the device leaks into out1 with its gate near 0 V and starts regenerating as soon as out2 lifts, so out1 falls while the pair still carries less than half the tail. As a regular-Vt device on out2 it still trips 13.9 mV above; at L 4 (lvt) 15.6 mV above.
- The cathode switch M2 (W 0.42, L 1.2, gate low while sensing) leaks about 1.55 pA off V_n: the slope of V_n over the first 3 ms fell from 55.2 to 53.6 pA-equivalent with its drain taken off pd_k. At L 4 it leaks about 0.6 pA, at L 8 or as two L 4 devices in series about 0.4 pA.

Each millivolt of early trip removed at fast lengthens the delay bench's request delay at 1 nA (1 mV/us) by about a microsecond, since that bench measures from the crossing of the line: on the schematic 1.9 us per point of T_int error at fast.

## Attempts

| No. | Change | Figures | Run |
|---|---|---|---|
| 1 | M14 regular Vt (L 1) with its gate on fired, so it regenerates only once the request has started | 50 pA alone at code 0: 3.77% early at the 1.98 V crossing, 2.55% at fast; request delay 33.36 / 41.52 / 40.86 us at tt / slow / fast (31.23 / 39.85 / 26.98 before); left out, because the request delay at fast rose by 51% | scratch configuration with the edited pixel drawn and extracted (scratch single-pixel deck, benches/delay.sp) |
| 2 | M2 at L 8 | column at code 0: 9.85% at the 1.98 V crossing; but at fast rows 3, 6, 10 and 13 (232, 500, 315 and 171 pA) requested together 400.5 us after reset release, as the 500 pA pixel fired (3 faults), with the bench's 1 us maximum time step and not run again with a smaller one; delay 31.79 / 40.30 / 27.14 us; left out. The same netlist on the schematic pixel and M2 at L 4 on the drawn pixel showed no such firing, so the drawn pixel at L 8 was not pursued | scratch configuration, column bench at code 0, delay bench |
| 3 | M2 at L 4, and in load_bias's replica first stage an off lvt device (gate and source on vss) of M14's width at twice its length on the replica's out1, so the load carries about half of M14's leakage | column at code 0: 7.50% at fast, 9.12% at the 1.98 V crossing, every pixel firing once and in order; delay 31.72 / 40.19 / 28.96 us (+1.6, +0.9, +7.3%); but in the CI run of commit 3da6b08 T_int under uniform light at tt rose to 12.36% (8.11% before: row 0 requested 483.9 us after reset release, 18 us after the other 15) and the V_th line error at slow to 2.10% (0.437% before, so that row no longer held); left out and reverted | scratch configuration with the same netlists as commit cdedcc1 (the replica device there carries diffusion areas) |

Steps measured on the way, on the drawn pixel at fast with code 0: M2 at L 4 alone gave 8.63% and a delay of 26.96 us at fast; M2 at L 4 with the replica device at 1.5 times M14's length gave 7.21% at fast, 8.82% at the 1.98 V crossing and 29.47 us at fast (+9.2%). On the schematic pixel, the replica device at M14's own size took 1.8 points off the 50 pA error at fast and at the crossing but lengthened the delay at fast by 3.3 us (+23% there), and at L 2 and L 3 by 1.9 and 1.4 us.

## Figures of attempt 3

The trim bench on commit cdedcc1 (`signoff sim signoff/dome_spike.toml trim --corner C --samples 0` at tt, slow and fast, `signoff sim crossings/crossings.toml trim --corner ff_hot_high --samples 0`), which fuses code 2, 2, 0 and 0:

| Figure | tt | slow | fast | ff, 70 C, 0.55 V, 1.98 V |
|---|---|---|---|---|
| tint_fused, worst T_int error 50 to 500 pA at the fused code | 8.08% | 11.98% (500 pA pixel, late) | 7.47% | 9.09% |
| trim_frame | 2.5% | 1.5% | 3.75% | |
| model_frame | 1.62% | 0.54% | 2.14% | |

At slow the miss is the 500 pA pixel: its request follows its crossing by about 42 us, as in the delay bench (40.19 us at 1 nA), and at code 2 the swing is 0.146 V against 0.174 V at code 8, so the same delay is 12% of T_int there against 8.35% in the column bench at code 8. The base design gives 11.14% at slow in the same bench, also the 500 pA pixel late (CI run of commit 72fd153, below). None of the three attempts above changes the delay at slow by more than 1%, and no attempt aimed at slow is recorded.

Other rows on commit cdedcc1: column bench tint_accuracy 6.53 / 8.35 / 6.19% with no fault, request delay 31.71 / 40.19 / 29.01 us, stability 63.1 / 78.4 / 61.3 deg, tint_uniform at slow 10.21% (10.14% before), model_agreement at tt 0.39%.

The CI run of `.ci/run` on commit 3da6b08 (clean clone, empty HOME, 8 cores) ended with exit status 1: besides the rows above, the planted fault reset_switch_on_vsp did not apply to the changed layout/pixel.tcl, and the run took 49 minutes of wall time and 316 minutes of user time, against 30 and 200. The circuit of attempt 3 was reverted to that of commit e5a3452, and tint_fused stays open.

## Figures of the present circuit

The CI run of `.ci/run` on commit 72fd153 (the netlists of commit e5a3452; clean clone, empty HOME, 8 cores) passed, with the trim bench fusing codes 2, 2 and 0 at tt, slow and fast. Each pixel's signed error in the frame at the fused code (negative is early), computed from the run's fused/run.log and frame_tap.txt with the bench's own comparison in benches/column_figures.py, is:

| Photocurrent | tt | slow | fast |
|---|---|---|---|
| 50 pA | -1.23% | -1.07% | -10.03% |
| 68 pA | -0.70% | -0.31% | -8.50% |
| 92 pA | 0.00% | 0.60% | -6.99% |
| 126 pA | 0.81% | 1.72% | -5.47% |
| 171 pA | 1.85% | 3.12% | -3.77% |
| 232 pA | 3.12% | 4.83% | -1.91% |
| 316 pA | 4.76% | 6.84% | 0.42% |
| 500 pA | 7.74% | 11.14% | 4.36% |
| tint_fused (worst) | 7.74% | 11.14% | 10.03% |

All 16 pixels fired once each, at separate times, and were reported in photocurrent order at every corner.
