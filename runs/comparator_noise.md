# Comparator noise bench: attempts at an operating point in sensing

Row comparator_noise: output noise from 1 Hz to 10 MHz over the DC gain at the comparator's balance point, at most 2 mV, at tt, slow and fast, and at the crossed corners. The bench prints a figure only with the balance point bracketed within 60 mV of the threshold and the mode latch in sensing. Unless marked, figures come from the extracted pixel of signoff/dome_spike.toml; the crossed corners are on the schematic.

The earlier bench cleared the latch with a reset pulse in a transient, rested reset at 0.3 V and then ran op, tf and .noise, each solved from scratch. It gave 0.333 mV at tt and 0.210 mV at slow, and no figure at fast, ff_hot_low, fs_hot_high, fs_hot_low and sf_cold_low (`signoff sim signoff/dome_spike.toml comparator_noise --corner fast` and `signoff sim crossings/crossings.toml comparator_noise --corner NAME --samples 0`, commit fdfc668). Plain ngspice copies of these runs, printing the latch nodes and out2 at each op, showed the transient ending in sensing at every corner, and the ops after it ending locked (fast, sf_cold_low, most of ff_hot_low) or at the metastable point (both fs corners).

Attempts, in order. "Plain copy" is a plain ngspice run of a copy of the signoff deck; those marked "default start-up" ran without signoff's start-up file (no HSPICE compatibility mode), which moves the figures (0.172 mV against 0.179 mV at fast).

| No. | Change | Figure | Run |
|---|---|---|---|
| 1 | .nodeset of sensing and locked at the sensing levels | at fast 5 of the 23 ops converged by plain Newton and stayed in sensing, and the rest fell back to dynamic gmin stepping and came up locked; no figure | plain copy at fast, default start-up |
| 2 | As 1, with the levels taken from the end of the reset pulse (alterparam and reset) and itl1 2000 | ngspice-45 crashed in tf (a .nodeset alone crashes tf, even on a two-resistor divider) | signoff sim at tt, slow and fast |
| 3 | As 2, with the DC gain from an AC run at 1 mHz in place of tf (equal to tf to six digits at tt_rc_high) | fast 0.179 mV, every op by plain Newton; at tt and slow Newton never converged in 2000 iterations, nearly every op fell back to dynamic gmin stepping and came up in sensing by chance, and a run took 90 s | signoff sim at tt, slow and fast |
| 4 | As 3 with itl1 at 100 and spice3 gmin stepping, from 1 uS at a factor of 2 (itl2 100 or 300), from 0.1 uS and from 0.1 nS at 10, from 1 nS at 2, from 1 uS at 1.5 | of 24 ops in sensing: tt 24 from 1 uS, 6 from 0.1 uS, 8 from 0.1 nS; fast 14 and 23 from 1 uS at 2, 5 from 1 nS, 23 at 1.5. A fixed step failed near 0.1 nS, and source stepping then lost the latch | plain copies at tt and fast, default start-up |
| 5 | itl1 back to 100, and vbp added to the nodeset | with vbp from an op at the same corner, Newton converged at tt in every op; with vbp from the transient's end, tt and slow fell back to gmin stepping in nearly every op; with vbp from the transient's start, tt fell back twice and slow 25 times, and fs_hot_high, fs_hot_low and ss_cold_high gave no figure | plain copy at tt, default start-up; signoff sim at tt, slow, fast and six crossed corners |
| 6 | Nodeset of the four latch nodes only, dynamic gmin stepping from 1 uS (gminfactor 1e4), transient operating point switched off, every op checked (installed) | every op in sensing at nine corners; tt 0.333, slow 0.210, fast 0.179 mV; schematic 0.338, 0.413, 0.463 mV; crossed corners 0.319 to 0.898 mV | signoff sim at tt, slow and fast, with and without --schematic, commit 2741945; crossed corners below |

Attempt 6 at the crossed corners, on the schematic, each from `make build/crossings/NAME/comparator_noise/spec/values.csv` on commit 2741945:

| Corner | noise_mv | offset_mv | DC gain |
|---|---|---|---|
| ss_cold_high | 0.319 | -1.57 | 384 |
| ff_hot_low | 0.492 | 3.91 | 69.1 |
| fs_hot_high | 0.898 | -6.83 | 80.1 |
| fs_hot_low | 0.443 | -2.17 | 161 |
| sf_cold_low | 0.328 | 7.05 | 57.1 |
| tt_rc_high | 0.338 | -0.33 | 253 |

With mismatch, `signoff sim signoff/dome_spike.toml comparator_noise --corner tt --samples 10 -j 2` on commit 2741945 found the balance point in every sample, with offsets of -7.59 to 9.67 mV (sigma 5.25 mV) and noise of 0.094 to 0.480 mV. The earlier bench lost sample 2 of a two-sample run, with the latch at its metastable point.

Resting reset at 0.3 V instead of 0 V gives the same figure at fast, on the schematic and on the extraction.
