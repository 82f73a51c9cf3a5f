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

The following table gives the time of one run of each bench, the number of
runs that sign-off makes, and their sum.

.. list-table::
   :header-rows: 1
   :widths: 18 34 14 10 14

   * - Bench
     - Source of the figure
     - One run
     - Runs
     - Sum
   * - uniform
     - plain copy of sample 1 at tt, first circuit, final rig options
     - 389 s
     - 30
     - 195 min
   * - column
     - ``signoff sim column --corner tt``, first circuit, final rig
     - 528 s
     - 3
     - 26 min
   * - delay
     - ``signoff sim delay``, load_bias comparator, shared load
     - 139 to 141 s
     - 3
     - 7 min
   * - power
     - ``signoff sim power --corner tt``, load_bias comparator, shared load
     - 118 s
     - 3
     - 6 min
   * - ladder
     - ``signoff sim ladder``, 10 samples each at tt, slow and fast
     - 14 to 24 s
     - 30
     - 10 min
   * - harvest
     - ``signoff sim harvest``, load_bias comparator, shared load
     - 23 to 66 s
     - 3
     - 2 min
   * - comparator_noise
     - plain copies of ``signoff sim comparator_noise`` at tt and slow,
       commit 2741945, extracted pixel
     - 9.5 to 11.4 s
     - 3
     - 0.6 min
   * - stability
     - ``signoff sim``, load_bias comparator
     - 4 to 8 s
     - 3
     - 0.4 min
   * - frame_timeout
     - ``signoff sim frame_timeout`` (Icarus)
     - 18 s
     - 1
     - 0.3 min
   * - pixel_leakage, DRC, LVS, extraction
     - ``signoff run signoff/pixel.toml``
     - 20 s
     - 1
     - 0.5 min
   * - planted faults
     - harvest at three corners, LVS of the layout fault
     - 
     - 
     - 2 min

The sum is about 250 minutes of one thread, 25% over the budget, and the
uniform bench alone takes 195 minutes of it. Its 389 s per sample split
into about 100 s of netlist parsing (the kit's model header and some 1,800
instances, 410 of them in kit buffers), 33 s for the operating point and
about 250 s of transient, most of it in the readout, where each controller
output edge costs 20 to 60 time points. No single run exceeds 15 minutes
when it runs alone.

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

The run of ``.ci/run`` on commit b91a3ae, in a clean clone with an empty
HOME on 8 cores, took 2,900 s of wall time (48 minutes) and 16,724 s of
user time (279 minutes) over all its processes, with up to eight
simulations at once and, for its first 25 minutes, three more runs of
other work on the same machine. The spec check of signoff/dome_spike.toml
took 2,815 s of wall time. Under that load the column runs took about
10 minutes each, and the uniform samples 10 to 20 minutes; one uniform
sample at fast reached its 20-minute limit and gave no value. The CI time
is over its 30-minute aim, the sum of one-thread times is over its
200 minutes, and one run passed 15 minutes under load: the uniform bench
must get cheaper, by fewer time points in the readout, before these hold.
