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
of the first circuit, with no mismatch.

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

The blocks and their benches are: the ladder (ladder), the V_th buffer loop
(stability) and the pixel (delay, harvest and comparator_noise). The
load_bias loop joins the stability bench with the new pixel.

2. Threshold ladder
===================

The ladder bench ramps the supplies from zero and reports the settling of
the tap and the V_th line to 0.1% of the swing (settle_us), the recovery of
the V_th line after a step from code 0 to 15 and back (code_step_settle_us)
and the coarsest tap step (max_step_pct, at most 4%). The settle_hold row
holds settle_us to the power-up hold, 32768 us at the time of these runs.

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
     - settle_hold missed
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
     - settle_hold missed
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
and 405 ms after a code step. Both cold corners miss the settle_hold row
as it stands. At sf_cold_low the V_th buffer also draws only 0.30 nA,
below its 1 nA floor, and its offset reaches -5.4 mV.

3. V_th buffer loop
===================

The stability bench measures the buffer's loop gain at its real load. The
row asks for a phase margin of at least 60 degrees.

.. list-table::
   :header-rows: 1
   :widths: 18 18 18 18 14

   * - Corner
     - Phase margin
     - Unity gain
     - DC loop gain
     - Status
   * - ss_cold_high
     - 77.2 deg
     - 1.87 kHz
     - 38.1 dB
     - met
   * - ff_hot_low
     - 79.8 deg
     - 1.85 kHz
     - 34.0 dB
     - met
   * - fs_hot_high
     - 84.7 deg
     - 1.59 kHz
     - 32.3 dB
     - met
   * - fs_hot_low
     - 85.9 deg
     - 1.31 kHz
     - 28.6 dB
     - met
   * - sf_cold_low
     - 97.2 deg
     - 47 Hz
     - 16.7 dB
     - met
   * - tt_rc_high
     - 78.5 deg
     - 1.71 kHz
     - 36.7 dB
     - met
   * - tt_rc_low
     - 76.6 deg
     - 1.98 kHz
     - 36.7 dB
     - met

The margin holds everywhere. At sf_cold_low the buffer's own bias falls to
0.30 nA, so its unity-gain frequency drops to 47 Hz (a time constant of
3.4 ms for the recovery of the line after a kick) and its offset, from the
ladder bench at the same corner, grows to -5.4 mV.

4. Pixel
========

The delay bench runs one pixel at 1 nA with its line, keeper and shifter
(request_delay, at most 20 us). The harvest bench runs one locked pixel at
1 nA into V_EH at 0.15 V (harvest, at least 90%). The comparator_noise bench
runs .noise at the first stage's balance point (at most 2 mV).

.. list-table::
   :header-rows: 1
   :widths: 16 22 22 22

   * - Corner
     - delay_us
     - efficiency_pct
     - noise_mv
   * - ss_cold_high
     - 24.34, missed
     - 99.998
     - 0.175
   * - ff_hot_low
     - no request, failed
     - 97.76
     - 11.47, missed
   * - fs_hot_high
     - no request, failed
     - 97.84
     - 21.82, missed
   * - fs_hot_low
     - no request, failed
     - 97.84
     - 152.2, missed
   * - sf_cold_low
     - -189.9, failed
     - 99.995
     - 81.55, missed
   * - tt_rc_high
     - 16.69
     - 99.95
     - 0.361
   * - tt_rc_low
     - 15.94
     - 99.95
     - 0.361

The first circuit's comparator fails wherever its lvt mirror load is out of
balance with the tail. At ff_hot_low and in both fs corners the load leaks
above the 0.2 nA tail, the first stage never trips, the delay bench finds no
request and the noise bench finds no balance point (offset at its 30 mV
search edge, DC gain below 1). At sf_cold_low the pixel requests 15 us
after reset, 190 us before its node crosses V_th, so the printed delay is
negative and is not taken as a value. In the same corner the sensing pixel
draws 135 uA from its supplies in the harvest bench, against 0.19 to 22 nA
elsewhere. At ss_cold_high the request takes 24.3 us, over the 20 us limit,
as it does at slow.

The locked pixel delivers at least 97.8% of its photocurrent at every
crossed corner.

5. Runs
=======

Each figure above names its run by corner and bench:
``signoff sim crossings/crossings.toml BENCH --corner NAME --samples 0``,
from ``make -k crossings``. The 35 runs took 747 s of one thread in all.
