# Uniform light: T_int, trim frame and model

Rows tint_uniform (at most 10% at tt, slow and fast), trim_frame (at most 4%), model_frame (at most 3%), and tint_accuracy with a pixel at exactly 500 pA. Under a uniform 500 pA every pixel crosses the threshold at once, so all 16 comparators load the shared lines together, which no spread of photocurrents does. In every run below the pixel is the C-only extraction of the drawn pixel and every other block is its schematic, with the controller verilated in d_cosim.

## Before the repair

The following table gives the figures of the circuit of commit 2b3ffed, with the benches that show the fault.

| Figure | tt | slow | fast | Run |
|---|---|---|---|---|
| uniform T_int, no mismatch | 491.1 us, 11.46% | 524.4 us, 22.11% | 525.7 us, 15.57% | `signoff sim signoff/dome_spike.toml uniform --corner C --samples 0` on commit 2b3ffed |
| column, worst T_int error 50 to 500 pA (pixel at 500 pA) | | 11.13% | | `signoff sim signoff/dome_spike.toml column --corner slow` on commit 2b3ffed |
| trim search: code, last trial count | 1, 399 | 1, 394 | 0, 407 | the trim bench of commit d04acd7 (search, then frame, then model) |
| trim frame at the found code | 423, 5.75% | 459, 14.75% | 446, 11.5% | as above |
| model against the transistors in that frame | 5.23% | 12.90% | 8.36% | as above |

Plain copies of the uniform deck with the shared lines saved, one with all 16 pixels at 500 pA and one with pixel 0 alone at 500 pA and the other 15 at 5 pA, placed the cause. At tt pixel 0 requested 491.1 us after reset release in the uniform run and 473.7 us alone. The V_th line sat 2.2 mV under the tap during the whole integration (4.2 us later crossing), and the request followed the crossing 47.8 us later against 34.6 us alone. At slow the line sat 7.5 mV under the tap and the request came 73.4 us after the crossing against 51.2 us alone.

- The 16 tails follow their integrating nodes down until the crossing, and each draws about 4 pA from the V_th line through its input device's gate (65 pA at slow, measured with a 0 V source between the buffer and the pixels). The buffer on vdd_pix, biased at 0.36 nA at slow, holds the line with about 110 Mohm.
- As out1 nears the second stage's trip, every second stage draws up to a few nanoamps from vsp. The follower that drives vsp was biased at about 11 nA, so with all 16 at once vsp sagged by 35 mV at tt and slow, and out1 had to fall that much further.

## Attempts

| No. | Change | Figures | Run |
|---|---|---|---|
| 1 | vth_buffer moved to vdd_periph: a pfet input pair with lvt cascodes on the pair gates, an lvt nfet mirror and a 9 nA tail (11 Mohm closed-loop output resistance); vsp follower at about 110 nA (ten times its level diode's current) from its own sink diode | uniform 8.11 / 10.44 / 5.12%; column 6.51 / 8.76 / 8.49%; vth_line 0.058 / 0.379 / 0.049%; trim frame at fast 416 (4.0%) in `signoff sim ... trim --corner fast` on commit 807aebd, which has the same netlists, and 418 (4.5%) in the CI run of commit 55eaf14; the 50 pA pixel at ff, 70 C, 0.55 V and 1.98 V fires 9.66% early (10.55% before) | `signoff sim ... uniform --samples 0`, `... column`, `... power` at tt, slow and fast, `... trim --corner fast`, and the column bench at that crossed corner, on commit d6c5186 |
| 2 | as 1 with the vsp follower at about 210 nA (twenty units) | uniform 7.53 / 10.17 / 4.60%; trim frame 406 / 406 / 416 counts; but the column bench at slow gave 9 faults: reset release kicked sp_gate by 31 mV through the larger follower gate, vsp stayed 27 mV high for hundreds of microseconds, and when the 792 pA pixel fired at 310 us every resting pixel fired with it | on commit df1ac53 (reverted) |
| 3 | as 1 with six trip units in load_bias instead of eight, so out1 rests about 10 mV nearer the trip | uniform 7.39 / 8.87 / 3.83%; column 5.83 / 7.90 / 9.29%; trim frame at fast 413 (3.25%); delay bench at slow 39.0 us; comparator offset 4.74 mV sigma over 10 samples at tt (4.37 mV before); but the 50 pA pixel at ff, 70 C, 0.55 V and 1.98 V fires 10.89% early, worse than before | scratch configuration with the modified netlist (not kept) |
| 4 | as 1 with seven trip units | uniform 10.14% at slow | scratch configuration (not kept) |
| 5 | as 2 with a 1 pF MIM on sp_gate, so the follower gate's kick is divided down | uniform 10.02% at slow; column at slow 8.36%, no fault; load_bias margin 63.8 / 78.7 / 62.1 deg | scratch configuration (not kept) |
| 6 | as 5 with seven trip units | uniform 9.37% at slow; column at fast 8.88%; the 50 pA pixel at ff, 70 C, 0.55 V and 1.98 V 10.28% early; but the column bench at slow gave 13 faults, every resting pixel firing together at 154 us | scratch configuration (not kept) |
| 7 | as 1 with the ladder taps one element lower (34 to 49), for the trim frame below | uniform 10.22% at slow; trim frame 408 / 402 / 406 counts; but the column bench at slow gave 4 faults, the three dimmest pixels firing with the 126 pA pixel at 1,711 us | `signoff sim ... uniform`, `... trim` and `... column` on the working tree of commit 23d680b |
| 8 | as 7 with 1 pF on sp_gate, which holds the follower's gate when a firing pixel kicks vsp | uniform 8.11 / 10.14 / 5.09%; column 6.57 / 8.48 / 8.57% with no fault; the 50 pA pixel at ff, 70 C, 0.55 V and 1.98 V 9.77% early; load_bias margin 63.8 / 78.8 / 62.5 deg; vth_line 0.054 / 0.437 / 0.053% | scratch configuration with the netlists of commit 343e8dc |
| 9 | as 8 with the vsp follower at about 210 nA (twenty units) | uniform 9.10% at slow; column at fast 8.67%; trim frame 400 (0%) at slow and 404 (1.0%) at fast; the 50 pA pixel at ff, 70 C, 0.55 V and 1.98 V 9.86% early; load_bias margin 63.8 / 78.8 / 62.5 deg; but the column bench at slow gave 12 faults, resting pixels firing together | scratch configuration with the netlists of commit 343e8dc and the follower changed (not kept) |

## Trim frame at fast

With attempt 1 the target lay at the bottom of the trim range at every corner, and at fast the search ended on code 0, where the frame under the same light counted 418 (4.5%) in the CI run of `.ci/run` on commit 55eaf14. The following attempts aimed at that count.

| No. | Change | Search at code 0, frame at fast | Run |
|---|---|---|---|
| 1 | attempt 1 above | 409, 418 (4.5%); 410, 416 (4.0%) in a single run on the same netlists | CI run of `.ci/run` on commit 55eaf14; `signoff sim ... trim --corner fast` on commit 807aebd |
| 2 | attempt 2 above (follower at about 210 nA) | 410, 416 (4.0%) | `signoff sim ... trim --corner fast` on commit df1ac53 |
| 3 | attempt 3 above (six trip units) | 404, 413 (3.25%) | scratch configuration |
| 4 | attempt 8 above (ladder one tap lower, 1 pF on sp_gate) | 398, 406 (1.5%); tt code 2, frame 406 (1.5%); slow code 2, frame 402 (0.5%); model in the frame 1.13 / 1.39 / 1.32% | `signoff sim ... trim` at tt, slow and fast with the netlists of commit 343e8dc |

Attempt 8 of the first table is installed. Its request at slow still follows the crossing by about 42 us for one pixel alone at 500 pA, 7.9% of T_int, and about 50 us under uniform light, where vsp still sags by about 10 mV and vbn rises by a few millivolts as all 16 second stages approach their trip (plain copies of the uniform deck at slow with the shared lines saved, all 16 pixels at 500 pA against pixel 0 alone, on the netlists of commit 343e8dc). Attempts 3 and 6 show that out1 cannot rest nearer the trip without giving up margin against early and chained firing, and attempts 2, 5 and 9 that a stronger follower either gains little at slow or, where it brings the uniform figure under 10%, lets a firing pixel set off its resting neighbours at slow.

