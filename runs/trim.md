# Trim search: settle count and trim bench

Rows trim (at most 4% at tt, slow and fast) and trim_spread (reported). The controller runs a binary search on vth_code with the reference pixel (row 0) under 500 pA and a target of 400 counts at 1 MHz. Each trial holds reset for TRIM_SETTLE_CYCLES while the ladder tap and the V_th line settle on the trial code. This record gives the measurement behind that count and the bench figures.

## Settle band

The settle error of the V_th line enters a trial's count one for one, because T_int is proportional to VDD - V_th. After trim the error is at most half the coarsest step (1.43% at code 0, 1.0% at code 15), plus one count (0.25%), plus about one count of the bench's output delay (see below). Of the 4% limit this leaves about 2%. The band is set at 0.5% of VDD - V_tap, a quarter of that remainder and a quarter of the finest step (2.0% at code 15), so a trial can misjudge a bit only where the target lies within 0.5% of a code's count, and the search then still ends on a neighbouring code.

## Recovery after a code step

The deck benches/trim_settle.sp holds the ladder, the buffer and the tail mirror, with the threshold line loaded as in the ladder bench (65 fF of wire, 0.4 pF of gates). Options are the ladder bench's: gmin 1e-18, abstol 1e-16, reltol 1e-4, chgtol 1e-20. The settled tap and line come from an operating point at every code. Two sets of transients follow.

- Single steps, each from the settled code 8 operating point at 1 ms, held 100 ms: 8 to 12 and 8 to 4 (the first step of the search), and 0 to 8 and 15 to 8 (a search started after frames at a fused code at either end). The figure is the last time at which the line lies outside the band.
- Every path of the search from code 8 through its three later trials (8 paths), each trial lasting settle_cycles plus 600 counting cycles. The figure is the line's worst error at reset release over the three stepped trials, and over the 600 us after it.

The runs were `signoff sim runs/trim_settle.toml trim_settle --corner slow` (then tt and fast), a configuration kept outside signoff/ with the three locked corners, on the schematics of the ladder, buffer and mirror. The following table gives the single-step recovery to 0.5% of the swing.

| Step | slow | tt | fast |
|---|---|---|---|
| 8 to 12 | 5242 us | 46 us | 60 us |
| 8 to 4 | 656 us | 37 us | 77 us |
| 0 to 8 | 10341 us | 46 us | 98 us |
| 15 to 8 | 17068 us | 51 us | 85 us |

The steps of a search add up at slow, because each trial starts before the string has absorbed the charge of the previous step. The following table gives the worst line error over the 8 paths at slow for two settle counts.

| settle_cycles | At reset release | Over the counting window | Worst path | CPU (user) |
|---|---|---|---|---|
| 8192 | 0.560% | 0.560% | 8, 12, 14, 15 | 131 s |
| 16384 | 0.308% | 0.308% | 8, 12, 14, 15 | 118 s |

At tt and fast the paths with 16384 cycles end within 2e-5% of the swing (tt 101 s, fast 139 s of CPU).

TRIM_SETTLE_CYCLES is 16384 (16.4 ms at 1 MHz). 8192 cycles would cover the single worst step of the search (5.2 ms) but not the sum of its steps, which leaves the line 0.56% off. 16384 cycles keep every path within 0.31% and also cover a search that starts from fused code 0 (10.3 ms). A search that starts after frames at fused code 14 or 15 needs up to 17.1 ms for its first trial at slow, so the trim is run after rst_n, before any frame, with vth_code at the reset code 8.

## Trim bench

The bench benches/trim.py writes a deck from benches/trim.sp with signoff's header and netlist, runs ngspice once and reads the controller's log. It holds the drawn pixel (C-only extraction) as the reference under 500 pA, the tail mirror, ladder, buffer and load_bias, the row and column pull-ups and level shifters with 0.7 pF on each line, and the other 15 pixels as capacitance on the shared lines. Those loads come from an AC run of one locked, extracted pixel (scratch run at tt, slow and fast): 33 to 35 fF on vth, 112 to 119 fF on vbn, 107 to 112 fF on vbp, 3.0 fF on vsp and 1.2 fF on vcl each. The controller runs verilated through d_cosim with its own shim (trim_target tied to 400, power-up hold cut to 16 cycles, since the ladder starts from its operating point at the reset code). Each trial's code and count are logged from the Verilog side. trim.error_pct is taken from the count of the last trial at the chosen code (no separate final measurement), and trim.untrimmed_error_pct from the first trial, which runs at code 8.

The controller's outputs reach the bench through d_cosim with a delay of 1.1 us, longer than the 1 us maximum step. With the default 1 ns, an output change inside a step cuts that step back after the co-simulation has moved on, and 9 "XSPICE time is behind vtime" lines appeared in one run at tt; with 1.1 us there were none at any corner. Every output moves by the same amount, so reset falls 1.1 us after the controller's timer starts and each count is about one above T_int in microseconds.

Options: gmin and chgtol as in the ladder bench (1e-18 S, 1e-20 C), abstol 1e-13 and the default reltol as in the column rig. The option set was checked on the settle deck at slow, whose paths with 16384 cycles then end 0.14 to 0.33% off at reset release, against 0.15 to 0.31% with the ladder bench's options. With the default chgtol as well, the same paths ended 1.7 to 3.8% off, and with abstol at 1e-16 but default chgtol and reltol nothing changed, so chgtol alone sets the tap's accuracy. The ladder bench's reltol of 1e-4 tripled the time points of a shortened trim run at tt (32227 against 10526 to 12085 points for 10 ms).

The figures come from `signoff sim signoff/dome_spike.toml trim --corner tt` (then slow, fast) on the committed controller and bench. CPU is the user time of the ngspice run, printed by the bench as trim.cpu_user_s, with other jobs sharing the machine. Every corner stays under 10 minutes of one thread; a search of five trials at slow would add about one sixth.

| Corner | Trials (code: count) | trim_code | error_pct | untrimmed_error_pct | CPU (user) |
|---|---|---|---|---|---|
| tt | 8: 471, 4: 430, 2: 410, 1: 399 | 1 | 0.25 | 17.75 | 341 s |
| slow | 8: 476, 4: 430, 2: 406, 1: 394 | 1 | 1.50 | 19.00 | 324 s |
| fast | 8: 496, 4: 452, 2: 429, 1: 418, 0: 407 | 0 | 1.75 | 24.00 | 421 s |

A second run at tt and slow on the final commit, two at a time, gave the same counts with 363 s and 375 s of CPU. xspice_behind is 0 in every run. At slow codes 1 and 2 lie 6 counts either side of the target, and the tie goes to the lower code. At fast every bit is dropped, so the extra trial measures code 0, whose count of 407 is still above the target: the trim range ends there, and the error is that of the range, not of the search. At 500 pA the default code gives 471 to 496 counts, 18 to 24% above the target, so the target of 400 sits at the low end of the range at every corner. This has not been traced; the request delay of 25 to 38 us against its 20 us budget adds to every count.

Shortened scratch runs of the same deck at tt, with a controller built for 2048 settle cycles, gave trial counts of 471, 428, 409 and 399 with the ladder bench's options and a 1 ns output delay, and 471, 430, 410 and 400 with the final options and delay.

## Frames with trim_start low

Normal frames must not move, since the uniform bench's FPN follows every time point. A scratch Icarus run held the new controller and the one before the trim search in lock step through every case of the controller's own frame bench, with trim_start low, and found no output that differed in any cycle after rst_n. The column bench at tt (`signoff sim signoff/dome_spike.toml column --corner tt`) gives 0 faults and a T_int error of 6.03407%, as in the final CI run before the change (6.0341%).
