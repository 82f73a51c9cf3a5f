# Untrimmed FPN: attempts

Row fpn: sigma of T_int over the 16 pixels at a uniform 500 pA, over mean T_int, at most 4%, 10 mismatch samples at tt, slow and fast. Figures are from the schematic.

| No. | Design | Figure | Run |
|---|---|---|---|
| 1 | first-cut pixel (comparator sigma(V_os) 10.8 mV over 8 samples), one global precharge | 4.46 and 4.61% at tt, samples 1 and 2 | signoff sim signoff/dome_spike.toml uniform --corner tt --samples 2 |
| 2 | as 1, with one precharge line per row | tt: 3.94 to 25.72% over 10 samples (sample 5 has a pixel that fires 9.9 us after reset release); slow: 4.84 to 160.7%; fast: no pixel fires | CI run of .ci/run on commit 0762b3e, uniform bench |
