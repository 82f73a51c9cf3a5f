======================
dome-spike bench times
======================

1. Times at the typical corner
==============================

Each bench runs as one ngspice process on one thread. The times below are
wall-clock times of each run at tt, read from its run folder in the CI run
of ``.ci/run`` on commit 0762b3e, where signoff ran eight runs at once on
an 8-core machine. A sampled bench gives the range over its samples. All
runs simulate the schematic.

.. list-table::
   :header-rows: 1
   :widths: 22 40 18

   * - Bench
     - Simulated
     - Time at tt
   * - column
     - whole column and controller, 6.1 ms, 16 events
     - 983 s
   * - uniform
     - whole column and controller, 0.75 ms, 16 events close together
     - 798 to 975 s a sample
   * - power
     - whole column, 1.3 ms, no event
     - 88 s
   * - delay
     - one pixel with its line, keeper and shifter
     - 108 s
   * - ladder
     - ladder and buffer, 16 codes and a supply ramp
     - 36 to 40 s a sample
   * - harvest
     - two pixels, 100 us
     - 30 s
   * - frame_timeout
     - controller alone in Icarus, 40 ms
     - 6 s
   * - stability
     - buffer loop gain, AC
     - 2 s
   * - comparator_noise
     - comparator .noise
     - 1 s

The longest single run was the column bench at slow, 989 s. The whole CI
run took about 52 minutes, of which the spec check took 2,784 s: the 30
samples of the uniform bench dominate it.

2. Trim bench estimate
======================

The trim bench is not built yet. At slow the ladder settles in 16.8 to
18.0 ms after a code step (ladder bench at slow, 10 samples), so each
trial of the search needs a settle hold of about 18,000 cycles. Four bits
and one last comparison make five trials, each with about 0.5 ms of
integration at 500 pA, so about 93 ms of simulated time at slow. The power
bench, the whole column with no event, simulates 1.3 ms in 88 s, so the
trim bench would take about 105 minutes on one thread with the column's
1 us maximum step. It needs a longer step during the settle holds, or a
faster ladder, before it can run in CI.
