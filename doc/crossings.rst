============================
dome-spike crossed corners
============================

The sign-off corners move process, supplies and temperature together: slow
is ss at 0.40 V and 0 C, fast is ff at 0.55 V and 70 C. The crossed corners
below pull them apart, and add the kit's skewed sections and the resistor
and capacitor corners at typical transistors. Each block is run once at
each of them with its shortest bench. The runs sit outside CI and are
started with ``make crossings``, which runs
``signoff sim crossings/crossings.toml BENCH --corner NAME --samples 0`` for
every bench and corner and leaves each run in
``build/crossings/NAME/BENCH``. Every figure below comes from the schematic
of the load_bias comparator (commit 3f848b5 and the hold of 2^20 cycles),
with no mismatch, from ``make -k -j3 crossings`` in a clean clone, except
the comparator noise of section 5, which comes from the present noise bench,
and section 6, which repeats every run on the final design.

1. Corners
==========

The configuration ``crossings/crossings.toml`` holds the following corners.
Where only the pixel supply is named by the plan, the peripheral supply is
nominal.

.. list-table::
   :header-rows: 1
   :widths: 16 10 10 12 10 14

   * - Corner
     - Process
     - vdd_pix
     - vdd_periph
     - Temp.
     - Res. and cap.
   * - ss_cold_high
     - ss
     - 0.55 V
     - 1.62 V
     - 0 C
     - typical
   * - ff_hot_low
     - ff
     - 0.40 V
     - 1.98 V
     - 70 C
     - typical
   * - ff_hot_high
     - ff
     - 0.55 V
     - 1.98 V
     - 70 C
     - low
   * - fs_hot_high
     - fs
     - 0.55 V
     - 1.80 V
     - 70 C
     - typical
   * - fs_hot_low
     - fs
     - 0.40 V
     - 1.80 V
     - 70 C
     - typical
   * - sf_cold_low
     - sf
     - 0.40 V
     - 1.80 V
     - 0 C
     - typical
   * - tt_rc_high
     - tt
     - 0.45 V
     - 1.80 V
     - 27 C
     - high
   * - tt_rc_low
     - tt
     - 0.45 V
     - 1.80 V
     - 27 C
     - low

The blocks and their benches are: the ladder (ladder), the V_th buffer and
load_bias loops (stability) and the pixel with load_bias (delay, harvest and
comparator_noise).

2. Threshold ladder
===================

The ladder bench ramps the supplies from zero and reports the settling of
the tap and the V_th line to 0.1% of the swing (settle_us), the recovery of
the V_th line after a step from code 0 to 15 and back (code_step_settle_us)
and the coarsest tap step (max_step_pct, at most 4%). The settle_hold row
holds settle_us to the power-up hold of 2^20 cycles (1,048,576 us).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 16 14 14

   * - Corner
     - max_step_pct
     - settle_us
     - code_step_settle_us
     - String current
     - Status
   * - ss_cold_high
     - 2.857%
     - 238,898
     - 77,878
     - 2.8 pA
     - met
   * - ff_hot_low
     - 2.857%
     - 717
     - 523
     - 39.1 nA
     - met
   * - fs_hot_high
     - 2.857%
     - 991
     - 667
     - 143 nA
     - met
   * - fs_hot_low
     - 2.857%
     - 1,115
     - 902
     - 103 nA
     - met
   * - sf_cold_low
     - 2.855%
     - 888,188
     - 404,850
     - 0.41 pA
     - met
   * - tt_rc_high
     - 2.857%
     - 1,334
     - 683
     - 0.41 nA
     - met
   * - tt_rc_low
     - 2.857%
     - 1,365
     - 605
     - 0.41 nA
     - met

The step row is met everywhere. In sf_cold_low the string's pfet_01v8_lvt
elements sit at their weakest, the string carries 0.41 pA and the tap is a
source of 221 Gohm, so the ladder needs 888 ms to settle from a supply ramp
and 405 ms after a code step. A first hold of 2^15 cycles missed both cold
corners, and 2^19 cycles, sized from the slow corner, still missed
sf_cold_low, so the hold is now 2^20 cycles. At sf_cold_low the V_th buffer
also draws only 0.30 nA, below its 1 nA floor, and its offset reaches
-5.4 mV.

3. Feedback loops
=================

The stability bench measures the loop gain of the V_th buffer and of
load_bias at their real loads. The row asks for a phase margin of at least
60 degrees on the worse of the two.

.. list-table::
   :header-rows: 1
   :widths: 18 18 18 18 14

   * - Corner
     - Buffer margin
     - load_bias margin
     - vbp
     - Status
   * - ss_cold_high
     - 79.6 deg
     - 70.6 deg
     - 0.174 V
     - met
   * - ff_hot_low
     - 82.1 deg
     - 82.9 deg
     - 0.371 V
     - met
   * - fs_hot_high
     - 86.0 deg
     - 106.7 deg
     - 0.556 V
     - met
   * - fs_hot_low
     - 87.1 deg
     - 74.8 deg
     - 0.417 V
     - met
   * - sf_cold_low
     - not measured
     - no unity-gain crossing
     - at ground
     - failed
   * - tt_rc_high
     - 80.7 deg
     - 66.8 deg
     - 0.227 V
     - met
   * - tt_rc_low
     - 79.4 deg
     - 61.4 deg
     - 0.227 V
     - met

At sf_cold_low the lvt load cannot carry the replica's half tail even with
vbp at ground, so the load_bias loop sits at its lower end, has no gain and
gives the bench no unity-gain crossing. At fs_hot_high the loop gain is only
7.9 dB at DC, and the margin is large for the same reason. The lowest
margin with the loop in regulation is 61.4 degrees, with resistors and
capacitors low at tt.

4. Pixel
========

The delay bench runs one pixel at 1 nA with load_bias, its line, keeper,
shifter and a grant from kit flip-flops (request_delay, at most 20 us). The
harvest bench runs one locked pixel at 1 nA into V_EH at 0.15 V (harvest,
at least 90%). The noise column is the comparator_noise figure of section 5
(at most 2 mV).

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 22

   * - Corner
     - delay_us
     - efficiency_pct
     - noise_mv
   * - ss_cold_high
     - 23.36, missed
     - 99.998
     - 0.319
   * - ff_hot_low
     - 14.01
     - 97.76
     - 0.492
   * - fs_hot_high
     - 21.60, missed
     - 97.84
     - 0.898
   * - fs_hot_low
     - 30.01, missed
     - 97.84
     - 0.443
   * - sf_cold_low
     - 42.01, missed
     - 99.995
     - 0.328
   * - tt_rc_high
     - 23.53, missed
     - 99.95
     - 0.338
   * - tt_rc_low
     - 22.68, missed
     - 99.95
     - 0.338

The pixel fires at every crossed corner, and the level shifter no longer
gives a false request at fs_hot_low. The request misses 20 us everywhere
but at ff_hot_low, as it does at the sign-off corners (27.08, 34.13 and
21.24 us at tt, slow and fast), because the first stage needs 15 to 25 us
to bring out1 from its clamp to the trip. At sf_cold_low the delay is
42 us with vbp at ground; a scratch run before the level shifter's change
saw the request 140 us before the crossing there, and the early firing of
the load at sf remains open. The locked pixel delivers at least 97.8% of
its photocurrent at every crossed corner.

5. Comparator noise
===================

The comparator_noise bench clears the pixel's mode latch with a reset pulse
in a transient and carries the state that the pulse leaves into every later
operating point as a .nodeset. It then bisects for the balance point, where
out2 sits halfway up to vsp, within 60 mV of the threshold, and runs .noise
there. It prints noise_mv (output noise from 1 Hz to 10 MHz over the DC
gain) and offset_mv only when the balance point is bracketed and every
operating point of the search finds the latch in sensing.

The following figures come from the schematic with no mismatch, each from
``make build/crossings/NAME/comparator_noise/spec/values.csv``, which runs
``signoff sim crossings/crossings.toml comparator_noise --corner NAME
--samples 0``, on commit 2741945. The last column gives what the earlier
bench printed on commit fdfc668, with the state of the latch read from a
plain ngspice copy of each run.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 38

   * - Corner
     - noise_mv
     - offset_mv
     - DC gain
     - Earlier bench
   * - ss_cold_high
     - 0.319
     - -1.57
     - 384
     - 0.319
   * - ff_hot_low
     - 0.492
     - 3.91
     - 69.1
     - no figure, latch locked in 21 of 23 operating points, metastable in 2
   * - fs_hot_high
     - 0.898
     - -6.83
     - 80.1
     - no figure, latch metastable in all 23
   * - fs_hot_low
     - 0.443
     - -2.17
     - 161
     - no figure, latch metastable in all 23
   * - sf_cold_low
     - 0.328
     - 7.05
     - 57.1
     - no figure, latch locked in all 23
   * - tt_rc_high
     - 0.338
     - -0.33
     - 253
     - 0.338
   * - tt_rc_low
     - not run again
     -
     -
     - 0.338

The row is met at every crossed corner, and each of the six runs has a
balance point within 7.1 mV of the threshold. The earlier bench printed no
figure at four of them although its reset pulse had cleared the latch at
each. The copies printed the latch nodes and out2 at every operating point,
and in each the transient ended with sensing at vdd_periph and locked and
hold near 0 V. The operating points that followed were each solved from
scratch, nearly all of them through dynamic gmin stepping, whose first step
puts 1 mS from every node to ground and discharges the latch. The latch
then settled locked, or at its metastable point with sensing and locked
both at 0.82 to 0.96 V. In both states hold is high, out1 is lifted to
vdd_pix and out2 is held under 0.3 uV, so no balance point could be
bracketed. The bench now starts gmin stepping at 1 uS, which the latch's
gates outdrive (dome-spike design failures, item 4.8).

6. Final design
===============

After the sections above, vsp was given a source follower and 3.2 pF, the
V_th buffer cross-coupled loads, and the noise bench its nodeset. The whole
set was run again on commit dce7968, on the schematic as before, with
``make -k -j6 crossings`` in the clean clone of that commit's CI run. The
table below gives every row at every crossed corner.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 14

   * - Corner
     - ladder_step
     - settle_us
     - stability
     - request_delay
     - harvest
     - noise_mv
   * - ss_cold_high
     - 2.855%
     - 238,689
     - 67.6 deg
     - 23.49 us
     - 99.998%
     - 0.291
   * - ff_hot_low
     - 2.857%
     - 306
     - 83.0 deg
     - -4.78 us
     - 97.76%
     - 0.521
   * - fs_hot_high
     - 2.857%
     - 478
     - 90.8 deg
     - 12.31 us
     - 97.84%
     - 1.045
   * - fs_hot_low
     - 2.857%
     - 572
     - 75.5 deg
     - 20.49 us
     - 97.84%
     - 0.560
   * - sf_cold_low
     - 2.853%
     - 890,861
     - no figure
     - 36.08 us
     - 99.995%
     - 0.280
   * - tt_rc_high
     - 2.857%
     - 1,288
     - 65.2 deg
     - 19.14 us
     - 99.95%
     - 0.411
   * - tt_rc_low
     - 2.857%
     - 1,286
     - 60.1 deg
     - 19.02 us
     - 99.95%
     - 0.410

The ladder, harvest and noise rows are met at every crossed corner, and
settle_us stays within the hold of 1,048,576 us. Three cases fail. At
ff_hot_low the delay bench prints -4.8 us: the pixel trips with its node
about 1 mV above V_th, and its firing kicks the bench's V_th line down by
10 mV, which moves the measured crossing later (dome-spike design
failures, item 1.23). At sf_cold_low load_bias still has no unity-gain
crossing, since its load cannot carry the replica's half tail with vbp at
ground, and the request takes 36.1 us. The request delay misses 20 us at
ss_cold_high, fs_hot_low and sf_cold_low as it does at the sign-off
corners. Both failing cases stand in signoff/pending (crossing_ff_hot_low,
crossing_sf_cold_low). At ff_hot_low, fs_hot_high and fs_hot_low the
ladder runs printed settle_us but signoff held the settle_hold row as not
measured, taking a few hundred microseconds against a million for a
missing unit prefix; the crossings configuration now lists settle_us as
printed, and the figures in the table are those that the runs printed.

After section 6 the V_th buffer moved to vdd_periph and the vsp follower
was raised tenfold, to about 110 nA (dome-spike design failures, items 1.24 and 3.11).
The stability and delay benches, which those blocks bear on, were run again
at every crossed corner on commit 55eaf14; the ladder, harvest and noise
benches were not. The table below gives their figures.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14

   * - Corner
     - buffer margin
     - stability (worst loop)
     - request_delay
   * - ss_cold_high
     - 87.1 deg
     - 69.2 deg
     - 23.69 us
   * - ff_hot_low
     - 87.5 deg
     - 83.2 deg
     - 3.23 us
   * - fs_hot_high
     - 86.7 deg
     - 86.7 deg
     - 14.75 us
   * - fs_hot_low
     - 86.7 deg
     - 75.0 deg
     - 22.18 us
   * - sf_cold_low
     - no figure
     - no figure
     - 36.60 us
   * - tt_rc_high
     - 87.0 deg
     - 66.7 deg
     - 20.30 us
   * - tt_rc_low
     - 86.6 deg
     - 61.4 deg
     - 19.92 us

The buffer's margin no longer depends on the corner. At sf_cold_low
load_bias still has no unity-gain crossing, so the run gives neither
margin. At ff_hot_low the delay bench now prints 3.2 us, because the
buffer holds the bench's V_th line when the pixel fires instead of letting
it fall by 10 mV, so the case is off signoff/pending; where the pixel
trips against its crossing there was not measured again.

7. Drawn pixel and the fused-code crossing
==========================================

The crossings configuration now simulates the C-only extraction of the
drawn pixel, as the sign-off configuration does, and holds the corner
ff_hot_high (ff, 0.55 V, vdd_periph 1.98 V, 70 C), where the trim search
fuses code 0. Every bench was run again at every crossed corner on the
netlists of commit cdedcc1, whose pixel and load_bias changes were later
reverted (dome-spike design failures, item 1.27), with
``signoff sim crossings/crossings.toml BENCH --corner NAME --samples 0``
for each pair, seven at once, and the trim bench once at ff_hot_high
(row tint_fused, which holds only there). The table below gives the rows.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 14

   * - Corner
     - ladder_step
     - settle_us
     - stability
     - request_delay
     - harvest
     - noise_mv
   * - ss_cold_high
     - 2.941%
     - 235,295
     - 68.4 deg
     - 36.14 us
     - 99.998%
     - 0.238
   * - ff_hot_low
     - 2.941%
     - 70
     - 83.9 deg
     - 15.72 us
     - 97.760%
     - 0.446
   * - ff_hot_high
     - 2.941%
     - 71
     - 55.9 deg
     - 26.06 us
     - 97.760%
     - 0.484
   * - fs_hot_high
     - 2.941%
     - 61
     - 86.7 deg
     - 24.57 us
     - 97.842%
     - 0.810
   * - fs_hot_low
     - 2.941%
     - 58
     - 74.6 deg
     - 33.91 us
     - 97.842%
     - 0.467
   * - sf_cold_low
     - 2.948%
     - 849,061
     - no figure
     - 53.36 us
     - 99.995%
     - 0.247
   * - tt_rc_high
     - 2.941%
     - 1,248
     - 65.7 deg
     - 32.01 us
     - 99.951%
     - 0.337
   * - tt_rc_low
     - 2.941%
     - 1,246
     - 60.2 deg
     - 31.37 us
     - 99.951%
     - 0.337

The trim bench at ff_hot_high fused code 0, and its frame at that code
under the column bench's photocurrents gave 9.09% as the worst T_int error
from 50 to 500 pA (the 50 pA pixel, early) on that circuit; on the present
circuit the 50 pA pixel fires 11.75% early there (runs/fused_code.md,
before the repair), and tint_fused misses.
The ladder, harvest and noise rows are met at every crossed corner and
settle_us stays within the hold of 1,048,576 us. The stability row misses
at ff_hot_high: the load_bias loop has 55.9 deg, and 56.8 deg on the
netlists of commit e5a3452, the present circuit; the case stands
in signoff/pending (crossing_ff_hot_high). At sf_cold_low load_bias still
has no unity-gain crossing (crossing_sf_cold_low). On the drawn pixel the
request delay is longer than on the schematic pixel of the sections
above, and it misses 20 us at every crossed corner but ff_hot_low, as it
does at the sign-off corners (row request_delay).

8. Runs
=======

Each figure above names its run by corner and bench:
``signoff sim crossings/crossings.toml BENCH --corner NAME --samples 0``,
from ``make -k -j3 crossings``. The first circuit's 35 runs took 747 s of
one thread in all; the runs of sections 2 to 4 shared the machine with a
CI run and were not timed. Each comparator_noise run of section 5 took 8 to
12 s. The 35 runs of section 6 took 7.5 minutes of wall time with six at
once.
