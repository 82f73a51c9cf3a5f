# Untrimmed FPN: attempts

Row fpn: sigma of T_int over the 16 pixels at a uniform 500 pA, over mean T_int, at most 4%, 10 mismatch samples at tt, slow and fast. Attempts 1 to 3 are from the schematic; from attempt 4 on, the column benches simulate the C-only extraction of the drawn pixel with every other block on its schematic.

| No. | Design | Figure | Run |
|---|---|---|---|
| 1 | first-cut pixel (comparator sigma(V_os) 10.8 mV over 8 samples), one global precharge | 4.46 and 4.61% at tt, samples 1 and 2 | signoff sim signoff/dome_spike.toml uniform --corner tt --samples 2 |
| 2 | as 1, with one precharge line per row | tt: 3.94 to 25.72% over 10 samples (sample 5 has a pixel that fires 9.9 us after reset release); slow: 4.84 to 160.7%; fast: no pixel fires | CI run of .ci/run on commit 0762b3e, uniform bench |
| 3 | third comparator: load on vbp from load_bias, clamp returned to the pixel's tail, sigma(V_os) 23 mV over 10 samples (schematic) | tt, 3 samples: two found no operating point and were voided, the third gave 6.33% | `signoff sim signoff/dome_spike.toml uniform --corner tt --samples 3`, snapshot of commit 704f436 |
| 4 | fourth comparator: clamp on the line vcl, sigma(V_os) 4.37 mV over 10 samples (schematic); column benches on the extracted pixel | tt, 10 samples: no pixel fired within the 0.7 ms frame, so no figure; a nominal run without mismatch did not fire either. In a plain ngspice copy of sample 1, V_n of pixel 0 reached the threshold about 430 us after reset release, while out2 stayed at 5 mV. In the column bench, where the pixels cross at different times, every pixel fires. The cause has not been isolated: the 16 comparators balance at once under uniform light and load the shared lines vcl and vsp of load_bias together (vcl moved by 12 mV), and the extracted comparator is slower (60 us at tt and 87 us at slow in the delay bench) | the CI run of `.ci/run` (see the README), `signoff sim ... uniform --corner tt --samples 0`, and a plain ngspice copy of tt sample 1 |
| 5 | as 4, with vsp driven by an lvt source follower in load_bias (the line had been the node of a 40-unit current source, which 16 second stages tripping together emptied); uniform bench stopped at the last firing; column rig with gmin stepping from 1 uS | tt, nominal: every pixel fires, T_int 546.7 us. Three samples at each corner: tt 3.33, 5.03 and 3.42%; slow 8.89, 23.66 and 6.24%; fast 5.43, 8.28 and 4.39%. In sample 2 row 3 fires early at every corner (429 against a median of 513 us at tt, 396 against 550 us at fast, 59 us at slow), so that pixel alone sets the figure of sample 2 (failure note 1.21) | `signoff sim signoff/dome_spike.toml uniform --corner tt --samples 0`; `signoff sim signoff/dome_spike.toml uniform --corner tt,slow,fast --samples 3 -j 6` on commit 48600b4 |
| 6 | as 5, with 3.2 pF on vsp and the threshold buffer with cross-coupled loads | tt: 4.27, 4.83, 4.97, 2.82, 3.88, 3.83, 3.27, 3.44, 3.35, 4.51%; slow: 22.91, none, 22.49, 5.63, 4.41, 8.12, none, 5.45, 6.11, 4.21%; fast: 8.70, none, none, 4.52, 5.59, 5.48, 4.73, 4.83, 5.84, 5.29% (samples 1 to 10; none: no operating point) | the CI run of `.ci/run` on commit dce7968 |
| 7 | as 6, with the threshold buffer on vdd_periph, the vsp follower at about 110 nA, 1 pF on sp_gate and the ladder taps one element lower (runs/uniform_light.md, attempt 8); made for T_int under uniform light, not for FPN | tt: 3.74, 3.88, 3.95, 4.79, 3.80, 4.78, 4.50, 3.83, 3.39, 3.38%; slow: 3.94, none, 5.49, 6.61, 4.10, 3.82, none, 4.15, 3.42, 4.19%; fast: 5.14, 5.83, 5.72, 6.41, 5.77, none, 6.37, 4.90, 5.20, 4.59%; no sample comes near the 22.9% that a single early pixel gave before | CI run of .ci/run on commit 343e8dc |
