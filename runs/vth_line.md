# Threshold line at reset release: attempts

Row vth_line: the V_th line's distance 40 us after reset release from its value averaged over 0.2 to 1.2 ms after release, over VDD - V_tap, all 16 pixels resetting, at most 0.5% at tt, slow and fast. In the power bench the pixel is the C-only extraction of the drawn pixel and every other block is its schematic. The figure is vth_error_pct of the power bench.

The attempts are listed below. Scratch runs are plain ngspice copies of the power deck that signoff wrote for the corner on commit fdfc668, with only the vth_buffer subcircuit replaced.

| No. | Design | Figure, tt / slow / fast | Run |
|---|---|---|---|
| 1 | first buffer (1:1 pfet mirrors W2 L8, nfet mirror W4 L8, 0.55 pF) with a 10 pF line capacitor | 3.42% at tt | recorded in the design failure notes, item 3.8 |
| 2 | first buffer, the design before these attempts | 1.51 / 5.17 / 2.33% | CI run of `.ci/run` on commit b91a3ae; the same figures (1.5102 / 5.1714 / 2.3270%) from `signoff sim signoff/dome_spike.toml power --corner tt` (then slow, fast) on commit fdfc668 |
| 3 | cross-coupled pfet loads at 0.65 of a diode, loads W1 L4 and nfet mirror W1 L2 for fast internal poles, 1:1 outputs, 0.55 pF; buffer PM 64.4 / 77.9 / 88.3 deg, UGF 4.06 / 0.78 / 1.63 kHz; pixel supply 2.745 nW at tt | 0.313 / 1.840 / 1.439% | `signoff sim signoff/dome_spike.toml power --corner tt` (then slow, fast) and `... stability --corner tt` (then slow, fast) on commit e52ab84 |
| 4 | as 3 with outputs at twice the diode current, loads W0.5 L2, nfet mirror W0.5 L1, 0.29 pF; buffer PM 74 deg at tt | 0.284% at tt, 1.37% at fast; with 0.55 pF 0.301% and 1.47% | scratch runs at tt and fast |
| 5 | loads and sink mirror long (W0.42 L3, nfet W0.5 L4), cross-coupled at 0.57 of a diode, outputs at twice the diode current, 0.29 pF; buffer PM 70.3 / 79.3 / 84.1 deg, UGF 6.96 / 1.21 / 4.94 kHz; pixel supply 2.948 nW at tt | 0.275 / 1.827 / 0.221% | `signoff sim signoff/dome_spike.toml power --corner tt` (then slow, fast) and `... stability --corner tt` (then slow, fast) on commit e07884d |
| 6 | buffer moved to vdd_periph: regular pfet pair W4 L2 with lvt pfet cascodes W4 L1 whose gates sit on the pair gates, lvt nfet mirror W2 L4, 9 nA tail (2.2 nA through two 10-unit nfets on vbn through a pfet mirror, 0.29 pF; buffer PM 86.8 / 87.2 / 87.2 deg, closed-loop output resistance 11.7 / 10.5 / 12.3 Mohm; offset 0.9 / 2.0 / -0.7 mV; pixel supply 2.26 nW at tt | 0.058 / 0.379 / 0.049% (met) | `signoff sim signoff/dome_spike.toml power --corner tt` (then slow, fast) and `... stability --corner tt` (then slow, fast) on commit d6c5186 |

Attempt 4 fails at fast because its short loads sit in triode there (V_SG of 20 to 30 mV), which makes the offset follow vbn. In a copy of the stability bench at fast, with a DC source swept between vbn and the buffer's vbn pin, the offset moves by 0.13 mV per mV, and 40 us after reset release vbn is still 16 mV above its settled value. The loads of attempt 5 bring this to 0.03 mV per mV. Longer loads help fast and cost slow, as the scratch runs of the following table show. They are variants of attempt 5 with the pfet load length changed, cross-coupled devices scaled with it, and 0.29 pF unless marked.

| Load length | tt | slow | fast |
|---|---|---|---|
| L2.5 (cross-coupled at 0.56) | | 1.83% | 0.44% |
| L3 (cross-coupled at 0.55) | | 1.85% | 0.29% |
| L4 (cross-coupled at 0.55) | 0.27% | 2.49% | 0.09% |
| L4 (cross-coupled at 0.55), 0.55 pF | 0.28% | 3.29% | 0.20% |

The following scratch runs isolate the causes on the first buffer at tt, and the share of the ladder tap in the figure at slow.

| Run | Figure |
|---|---|
| first buffer, its tail on an ideal vbn at the settled 0.3123 V | 1.28% at tt |
| first buffer, the whole column on an ideal vbn | 1.66% at tt |
| first buffer, the 0.49 fF from pd_k to vth removed from the extracted pixel | 0.71% at tt |
| first buffer, pd_k, tail and cascode wiring to vth (1.8 fF a pixel) removed | 0.67% at tt |
| the tap alone, the same measure applied to v(tap) at slow | 0.47% with the first buffer, 0.41% with attempt 3, 0.48% with attempt 5 (a copy of the deck of commit e07884d that only saves the waveforms) |

The other rows that the buffer bears on were run on commit e07884d. The figures are given in the following table.

| Row or figure | Figure | Run |
|---|---|---|
| stability (at least 60 deg) | 64.30 / 78.81 / 62.37 deg at tt / slow / fast, set by load_bias as before | `signoff sim signoff/dome_spike.toml stability --corner tt` (then slow, fast) |
| buffer margin at the crossed corners | 67.7 deg at ss_cold_high, 85.4 at ff_hot_low, 90.8 at fs_hot_high, 93.6 at fs_hot_low, 71.1 at tt_rc_high, 69.5 at tt_rc_low; not measured at sf_cold_low, where load_bias has no crossing | `signoff sim crossings/crossings.toml stability --corner NAME --samples 0` |
| ladder_step (at most 4%) and settle_hold | 2.78 to 3.09% over 10 samples at tt, settled in 1287 us | `signoff sim signoff/dome_spike.toml ladder --corner tt` |
| buffer offset over the same 10 samples | -14.8 to 8.6 mV (sigma 7.0 mV); -9.9 to 7.6 mV (sigma 6.6 mV) with the first buffer, in scratch copies of the same decks | as above |
| power (at most 4 nW) | 2.948 nW at tt, 2.865 nW with the first buffer | `signoff sim signoff/dome_spike.toml power --corner tt` |
| function_typ and function | 0 faults at tt | `signoff sim signoff/dome_spike.toml column --corner tt` |
| tint_accuracy (at most 10%) | 14.87% at tt, 15.13% in the CI run with the first buffer | as above |
| request_delay (at most 20 us) | 56.90 us at tt, 56.94 us in the CI run with the first buffer | `signoff sim signoff/dome_spike.toml delay --corner tt` |

The CI run of `.ci/run` on commit dce7968, with the buffer of attempt 5, the compact comparator layout and vsp driven by a follower with 3.2 pF, gave 0.454% at tt, 1.510% at slow and 1.520% at fast. The rise at fast, against 0.221% for the buffer alone, has not been traced.
