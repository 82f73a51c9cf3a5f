======================
dome-spike bench times
======================

1. Budget
=========

The whole sign-off must fit in 200 minutes of one thread, no single run
may exceed 15 minutes, and CI must finish within 30 minutes on 8 cores.
Every bench runs as one ngspice process on one thread. The times below are
user times of single runs, from ``/usr/bin/time`` around plain ngspice
copies of signoff's decks or from the runs named, unless a line says that
it is a wall time under load.

2. Time of each bench
=====================

The following table gives the time of each bench in the CI run of
``.ci/run`` on commit dce7968: the number of runs, the longest run and
their sum. These are wall times of single runs (from each run folder's
deck and log), with up to eight runs at once on 8 cores, where one run
took about its own CPU time.

.. list-table::
   :header-rows: 1
   :widths: 22 10 18 14

   * - Bench
     - Runs
     - Longest run
     - Sum
   * - uniform
     - 30
     - 483 s
     - 157 min
   * - column
     - 3
     - 818 s (slow)
     - 38 min
   * - ladder
     - 33
     - 44 s
     - 14 min
   * - delay
     - 3
     - 215 s
     - 10 min
   * - power
     - 3
     - 152 s
     - 8 min
   * - harvest
     - 3
     - 36 s
     - 2 min
   * - comparator_noise, stability
     - 6
     - 10 s
     - 1 min
   * - frame_timeout (Icarus), planted faults
     - 2
     - 35 s
     - 1 min
   * - pixel.toml: DRC, LVS, extraction, pixel_leakage, its fault
     - 1
     - 23 s
     - 0.4 min

The sum is about 231 minutes, 15% over the 200-minute budget, and the 30
uniform samples take 157 minutes of it. The ngspice processes of the run
used 13,724 s of user time (229 minutes) in all. A plain ngspice copy of
the column at slow, run with two other simulations on the machine, took
770 s of user time; no run passes 15 minutes.

3. Steps taken
==============

Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole
circuit. The column rig sets xtrtol back to 7, and gmin and abstol to 1e-15
and 1e-13, which converge the operating point by gmin stepping. A uniform
sample fell from 705 s to 389 s and a column run from 749 s to 446 s, while
the firing times of the pixels from 50 to 500 pA moved by at most 0.36%
(plain ngspice copies of the tt runs, first circuit). A maximum step of
5 us in place of 1 us saved only another 5% and moved the bright pixels by
up to 1.3%, so the step stays at 1 us. The request edges of pixels above
about 1.5 nA are resolved only to the maximum step (up to 2% of their
T_int).

The uniform bench judges only the firing, so it stops once every row has
requested (a peak holder on each request line and a stop condition on all
of them), and the readout that used to fill its frame is left to the
column bench. It runs at a 5 us maximum step: on tt sample 1 the mean T_int
moved by 0.01% and the FPN from 2.40 to 2.30%, where a pixel's lock kicks
the line and others close to their crossing fire with it, so single firing
times move by up to 8 us with any change of the time points (plain ngspice
copies of the run). The operating point took 7,195 Newton iterations in
tt sample 1 and failed in others. Dynamic gmin stepping from 1 uS with up
to 1,000 iterations a step converges in every sample tried, in 3,300 to
7,600 iterations, 50 to 100 s (doc/failures.rst 1.18). Of a 400 s uniform
sample at tt, about 120 s were the operating point, 90 s the first
millisecond before the frame and 190 s the frame itself, and 80% of the
analysis time is spent loading the device models (ngspice rusage).

4. The CI run
=============

The run of ``.ci/run`` on commit dce7968, in a clean clone with an empty
HOME on 8 cores, took 1,865 s of wall time (31 minutes) and 13,724 s of
user time (229 minutes) over all its processes, with no other work on the
machine. The spec check of signoff/dome_spike.toml took 1,782 s. The CI
time is 1 minute over its 30-minute aim and the sum of one-thread times
is over its 200 minutes. Four of the uniform samples found no operating
point and ended early, so a run in which all of them converge takes
longer still. The uniform bench must get cheaper before these hold: its
operating point (50 to 100 s a sample), the millisecond before the frame,
in which the threshold line recovers from the power-up lock and the code
step (about 50 s), and the frame itself (about 190 s at tt).
