# Untrimmed FPN: attempts

Row fpn: sigma of T_int over the 16 pixels at a uniform 500 pA, over mean T_int, at most 4%, 10 mismatch samples at tt, slow and fast. Figures are from the schematic.

| No. | Design | Figure | Run |
|---|---|---|---|
| 1 | first-cut pixel (comparator sigma(V_os) 10.8 mV over 8 samples), one global precharge | 4.46 and 4.61% at tt, samples 1 and 2 | signoff sim signoff/dome_spike.toml uniform --corner tt --samples 2 |
