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
``.ci/run`` on commit e6c9e11, before the trim, model, logic and flow
benches were added: the number of runs, the longest run and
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
     - 397 s
     - 122 min
   * - column
     - 3
     - 649 s (slow)
     - 32 min
   * - ladder
     - 33
     - 20 s
     - 8 min
   * - power
     - 3
     - 128 s
     - 6 min
   * - delay
     - 3
     - 101 s
     - 5 min
   * - harvest
     - 3
     - 17 s
     - 1 min
   * - comparator_noise, stability
     - 6
     - 6 s
     - 0.4 min
   * - frame_timeout (Icarus), planted faults
     - 2
     - 35 s
     - 1 min
   * - pixel.toml: DRC, LVS, extraction, pixel_leakage, its fault
     - 1
     - 23 s
     - 0.4 min

The benches that run once a corner took the following times in the same
run, and the uniform samples the sums given.

.. list-table::
   :header-rows: 1
   :widths: 22 14 14 14

   * - Bench
     - tt
     - slow
     - fast
   * - column
     - 634 s
     - 649 s
     - 612 s
   * - uniform, 10 samples
     - 2,768 s (longest 362 s)
     - 2,431 s (397 s)
     - 2,142 s (335 s)
   * - power
     - 121 s
     - 128 s
     - 128 s
   * - delay
     - 99 s
     - 101 s
     - 96 s
   * - harvest
     - 16 s
     - 17 s
     - 17 s

The sum is about 175 minutes, within the 200-minute budget, and the 30
uniform samples take 122 minutes of it. The processes of the run used
10,436 s of user time (174 minutes) in all, and no run passed 15 minutes.
The first CI run of the same circuits and benches (commit dce7968, which
differs only in documents and pending reasons) took 231 minutes by the
same count, with a longest column run of 818 s and uniform samples of up
to 483 s, on the same machine with no other work on it; the figures of
both runs are identical. The budget therefore holds with about 13% to
spare in one run and was missed by 15% in the other.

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
to 1,000 iterations a step converged in the six samples tried on commit
48600b4, in 3,300 to 7,600 iterations, 50 to 100 s, though 4 of the 30
samples of the final design still find none (doc/failures.rst 1.18). Of a 400 s uniform
sample at tt, about 120 s were the operating point, 90 s the first
millisecond before the frame and 190 s the frame itself, and 80% of the
analysis time is spent loading the device models (ngspice rusage).

4. The CI runs
==============

The CI run on commit 3da6b08, whose trim bench adds a frame at the found
code under the column bench's photocurrents, took 2,946 s of wall time
(49 minutes) and 18,977 s of user time (316 minutes) plus 171 s of system
time on 8 cores, from ``/usr/bin/time -v`` around ``.ci/run`` in a clean
clone with an empty HOME; its spec check took 2,839 s. Both budgets were
missed. The trim bench's own CPU figures in separate runs of that circuit,
eight at once, were 295 to 380 s for the search, 287 to 321 s for the
frame under the search's light and 507 to 592 s for the frame at the
found code. Where the rest of the rise over the run on commit 343e8dc
comes from was not measured. The circuit of that run was reverted
(dome-spike design failures, item 1.27).

The last CI run, on commit 4e8711d (the circuit of commit e5a3452, with
the trim bench's frame at the found code), took 1,609 s of wall time
(27 minutes) and 10,448 s of user time (174 minutes) plus 124 s of system
time on 8 cores, from ``/usr/bin/time -v`` around ``.ci/run`` in a clean
clone with an empty HOME and no other job on the machine, and passed. Its
spec check of signoff/dome_spike.toml took 1,538 s. The following table
gives each bench's runs, longest run and sum, as wall times of single runs
(from the first to the last file written in each run folder, with up to
eight runs at once on 8 cores, where one run takes about its own CPU
time), and the CPU that the command benches print.

.. list-table::
   :header-rows: 1
   :widths: 22 10 18 14 20

   * - Bench
     - Runs
     - Longest run
     - Sum
     - Own CPU figure
   * - uniform
     - 33
     - 1,193 s (slow sample 7)
     - 93.6 min
     -
   * - trim
     - 3
     - 705 s (slow)
     - 33.7 min
     - 542 to 628 s a corner: search 148 to 171 s, frame 123 to 172 s,
       frame at the found code 230 to 284 s, model blocks 18 to 24 s
   * - column
     - 3
     - 349 s (slow)
     - 16.8 min
     -
   * - flow
     - 1
     - 401 s
     - 6.7 min
     - 1,197 s of user CPU on 8 threads
   * - ladder
     - 33
     - 18 s
     - 5.5 min
     -
   * - power
     - 3
     - 124 s (fast)
     - 5.3 min
     -
   * - delay
     - 3
     - 62 s (fast)
     - 2.8 min
     -
   * - model
     - 3
     - 22 s (slow)
     - 1.1 min
     - 19 to 24 s of block runs a corner
   * - harvest, noise, stability
     - 9
     - 10 s
     - 0.8 min
     -
   * - logic, frame_timeout (Icarus)
     - 2
     - 7 s
     - 0.2 min
     -

These single runs add up to 166 minutes (with the flow's wall time; 180
minutes with its 20 minutes of CPU on 8 threads), against 176 minutes of
user and system time for the whole run, whose processes also include the
builds, the faults and the pixel's configuration. The run meets 30 minutes
of CI on 8 cores and 200 minutes of one thread. One run is over
15 minutes: slow sample 7 of the uniform bench found no operating point
and ran 1,193 s before it ended, while the 27 samples that converged took
107 to 186 s and the three runs without mismatch 31 to 65 s; slow samples
2 and 7 and fast sample 6 give no figure in row fpn.

The CI run on commit 72fd153, the same circuit, took 1,679 s of wall time
and 10,705 s of user time on this machine; the machine that runs the
project's CI passed that commit in 2,931 s (49 minutes, against 30), and
its CPU time is not kept. The CI run on commit 343e8dc, before the frame at
the found code, took 1,699 s of wall time and 10,478 s of user time.

The CI run before it, on commit 51e3cd3, is described below.

The CI run on commit 51e3cd3 (the flow settings of runs/flow.md,
attempt 3), took 3,048 s of wall time (51 minutes) and 18,278 s of user
time (305 minutes) on 8 cores, again with another job on two cores for
most of it. Its spec check took 2,835 s and its faults 132 s, and every
figure but the flow's was the same as in the run below. Its single runs
took: uniform 30 samples 178 min (longest 556 s, slow), column 946 / 973
/ 894 s (tt / slow / fast), trim 571 / 575 / 681 s (its own ngspice CPU
504 / 498 / 605 s), flow 847 s (2,403 s of user CPU on 8 threads), ladder
33 runs 14 min, delay 212 / 226 / 211 s, power 161 / 180 / 181 s, model 59
/ 71 / 57 s, harvest 30 s, comparator_noise 8 s, stability 3 s, logic 22 s
and frame_timeout 20 s a run. These single runs add up to 308 minutes,
about the 305 minutes of user time of the whole run, against the budget
of 200 minutes of one thread, and the run took 51 minutes against 30 on
8 cores, so both budgets are missed.

The CI run of ``.ci/run`` on commit 03da19c, which added the trim bench,
the model bench, the logic bench and the flow, took 3,455 s of wall time
(58 minutes) and 18,745 s of user time (312 minutes) on 8 cores, with
another job using two of the cores (a flow being tuned) for the whole
run. Its spec check of signoff/dome_spike.toml took 3,266 s and its faults
103 s. The single runs took about 1.5 times their time in the run on
commit e6c9e11 (column 949 to 1,029 s against 612 to 649 s, uniform
samples up to 590 s against 397 s), because the flow runs on every core
alongside the simulations. The following table gives each bench's runs,
longest run and sum in that run (wall times of single runs, as in
section 2), with the user CPU that the command benches print.

.. list-table::
   :header-rows: 1
   :widths: 22 10 18 14 20

   * - Bench
     - Runs
     - Longest run
     - Sum
     - Own CPU figure
   * - uniform
     - 30
     - 590 s (tt)
     - 199 min
     -
   * - column
     - 3
     - 1,029 s (slow)
     - 50 min
     -
   * - trim
     - 3
     - 677 s (fast)
     - 31 min
     - 454 to 532 s a corner
   * - flow
     - 1
     - 1,003 s
     - 17 min
     - 3,113 s of user CPU on 8 threads
   * - ladder
     - 33
     - 65 s (slow)
     - 21 min
     -
   * - delay
     - 3
     - 269 s (slow)
     - 13 min
     -
   * - power
     - 3
     - 216 s (slow)
     - 10 min
     -
   * - model
     - 3
     - 82 s (slow)
     - 3.5 min
     - 61 to 75 s of block runs a corner
   * - harvest, noise, stability
     - 9
     - 49 s
     - 3 min
     -
   * - logic, frame_timeout (Icarus)
     - 2
     - 24 s
     - 0.7 min
     -

The budget of 200 minutes of one thread, 15 minutes a run and 30 minutes
of CI on 8 cores is missed. Measured alone, the flow takes 2,207 to 2,363 s
of user CPU (653 to 699 s of wall on 8 cores, 1,224 s on 2 cores), the trim
bench 324 to 421 s a corner and the model bench 52 to 73 s a corner, so
the new benches add about 60 minutes to the 175 to 231 minutes of the run
before, and the flow alone is over 15 minutes of wall on 2 cores.

5. Earlier CI runs
==================

The final run of ``.ci/run``, on commit e6c9e11 in a clean clone with an
empty HOME on 8 cores, took 1,477 s of wall time (25 minutes) and 10,436 s
of user time (174 minutes), and its spec check of signoff/dome_spike.toml
took 1,357 s. The run before, on commit dce7968, took 1,865 s (31
minutes) and 13,724 s of user time (229 minutes), with a spec check of
1,782 s. Both ended with exit status 0 and the same figures. Four of the
uniform samples found no operating point and ended early in both, so a
run in which all of them converge takes longer. The uniform bench is the
place to gain more margin: its operating point (50 to 100 s a sample),
the millisecond before the frame, in which the threshold line recovers
from the power-up lock and the code step (about 50 s), and the frame
itself (about 190 s at tt).
