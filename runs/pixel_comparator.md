# Pixel comparator: attempts at the slow and fast corners

The pixel in cells/pixel.sch is the first cut. It meets delay, harvest and noise at tt, and harvest at every corner. These records cover the attempts made on a second comparator, which is not installed: it fires at every corner and meets the delay, but at tt its noise estimate (0.72 mV against 0.36 mV) and its sensing supply current (0.283 nA against 0.24 nA) are worse than the first cut's, and it adds a bias loop (an n-well servo) that has no loop-gain run yet. All figures are from the schematic.

## First cut (installed)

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
