========================
dome-spike design review
========================

1. Scope
========

The plan of the column was reviewed before any circuit was drawn, by reading
it against the specification and recomputing its budgets by hand from the
SKY130 model cards. Each finding below was raised with a concrete failing
case, and the last column names the bench, row or run that covers it. The
first circuit, the revised plan and a second reading of the plan were
reviewed in the same way (sections 4 to 6). A finding whose covering row is
still missed is marked open and stands in signoff/pending.

2. Findings
===========

The table below lists every finding with its failing case, its severity, the
fix and the check that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Latch and switch drivers on vdd_pix. At slow (0.40 V, 0 C) the
       anode-to-V_EH switch has 0.25 V of gate drive and harvest falls to a
       few percent, and the anode-to-ground switch saturates below 1 nA, so
       bright pixels fire together.
     - serious
     - Latch and drivers on vdd_periph, so every pixel switch sees a 1.8 V
       gate swing.
     - harvest at every corner; function at slow
   * - 2
     - Cathode-to-ground switch off at zero Vgs. At 70 C a wide device leaks
       about 18 pA against 2.5 pA allowed, and T_int at 50 pA comes out 25%
       short.
     - serious
     - Regular nfet_01v8 with W/L of 0.4 or less, still sinking 5 nA at
       1.8 V drive.
     - tint_accuracy at fast; leakage figure of the harvest bench
   * - 3
     - Comparator load as a bare pfet mirror. An lvt pfet leaks nanoamps at
       ff and 70 C, above the tail, so no pixel fires; a regular pfet cannot
       carry 0.1 nA within the 0.2 V left at ss, 0.40 V and 0 C.
     - serious
     - Load chosen by simulation at slow and fast.
     - function at slow and fast
   * - 4
     - Request delay. A plain first stage, 5 to 18 fF travelling 0.13 to
       0.2 V from a rail, takes 21 to 23 us at 1 nA, over the 20 us limit.
       Regeneration from the inverter output cannot shorten that travel.
     - serious
     - First stage budgeted at 14 us, with its output travel cut inside the
       first stage.
     - request_delay and tint_accuracy at slow
   * - 5
     - Ladder current follows the zero-bias leakage of lvt pfets and spans
       more than two decades over the corners. At slow the tap is tens of
       gigaohms and a V_th line hung on it settles in milliseconds.
     - serious
     - vth_buffer drives the V_th line, the tap sees only a few fF, and the
       settle hold is sized from the ladder's measured settling at slow.
     - stability; ladder bench (settle_us); trim at slow
   * - 6
     - A pixel that locks kicks the V_th line through its input gate. With
       no restoring current at slow, 16 kicks add to about 10 mV.
     - serious
     - The buffer restores the line in tens of microseconds. The kick seen
       by another pixel at its crossing must stay below 0.3 mV.
     - fpn at slow (late pixels)
   * - 7
     - Readout handshake with only a weak pull-up. At slow the 0.7 pF line
       takes 35 to 90 us to rise after a lock, so the same row is granted
       again or the frame stalls.
     - serious
     - Four-phase handshake with a controller-pulsed precharge, a weak
       keeper, a per-frame served mask, per-row event times taken at the
       synchronised edge, oldest row first and bounded waits.
     - function at every corner; logic bench (stuck request, time-out)
   * - 8
     - Lock lines still high as reset falls set every latch again, so no
       pixel integrates.
     - serious
     - Lock lines drop one cycle before reset rises, and the latch is
       reset-dominant.
     - function_typ; logic bench
   * - 9
     - The darkest pixel at fast needs about 4.5 ms, the whole of a 4.5 ms
       run.
     - minor
     - Column run of 6 ms from the fall of reset.
     - function at fast
   * - 10
     - With regeneration the comparator folds into hysteresis and has no DC
       gain at its trip point, so the noise over gain is undefined.
     - minor
     - .noise with the regenerative path held off and the input at the
       first stage's balance point.
     - comparator_noise
   * - 11
     - At a trim target of 100 counts, half a step, one count and the
       synchroniser latency add to about 5.5%, over 4%.
     - minor
     - The controller subtracts its fixed latency of one cycle. A target of
       100 cannot be reached at 1 MHz (finding 26), so the trim bench runs
       at 400, where one count is 0.25%, and the logic bench runs searches
       against the model at 400 and at 100 and 5,000, out of reach.
     - trim: 0.25 / 1.50 / 1.75% at tt / slow / fast; logic bench

3. Budgets that held
====================

The following budgets were recomputed and held in the review: untrimmed FPN
at a 2.8% sigma target with about 32 um2 of gate in the comparator's pair and
load, the ladder step with about 12 um2 of gate per element, the photodiode's
forward loss of 2 to 4% at 70 C, and the pixel-supply power at typical.

4. Review of the first circuit
==============================

The first circuit was then read as netlists and waveforms: the delay bench
probed at slow and fast, the comparator's devices characterised alone on
the kit's models, the controller run in Icarus on its own cases, the
figures script run against altered inputs, and one column frame at tt
measured again from its raw waveforms. The table below lists the findings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Diode-connected lvt pfet mirror as the comparator load. At fast the
       output-side load carries 0.19 nA at 4 mV of gate drive against a
       0.17 nA branch, so out1 never falls and no pixel fires. No
       self-biased load spans the corners: 0.294 V of drive for 0.1 nA at
       slow, 0.37 nA at zero drive at ff and 1.38 nA in fs.
     - serious
     - pfet current-source load on the shared gate line vbp, held by
       load_bias from vdd_periph so that vbp can rise above vdd_pix.
     - function, request_delay and comparator_noise at fast; crossings
   * - 13
     - Request delay at slow of 31.97 us: first stage 26.9 us with a
       starved tail, detect pull-down 3.6 us, shifter 1.3 us.
     - serious
     - First-stage travel cut by a clamp on out1, a biased second stage
       whose trip comes from load_bias, a stronger detect pull-down.
     - request_delay, open: 34.13 us at slow on the schematic, 38.39 us on
       the extracted pixel (CI run of commit dce7968,
       runs/pixel_comparator.md)
   * - 14
     - Offset. sigma(V_os) of 10.8 mV, 94% of it from the 2 um2 mirror.
     - serious
     - 50 um2 load on a quiet gate line, 20 um2 tail, 16 um2 per pair
       device.
     - comparator_noise with 10 samples at tt: 4.37 mV (schematic); fpn
       open: 2.82 to 4.97% at tt, higher at slow and fast, with single
       pixels firing early (doc/failures.rst 1.21)
   * - 15
     - Reset crowbar of 0.78 uA per pixel at fast through the mirror-gate
       clamp, unseen by any bench.
     - serious
     - No DC path from vdd_pix during reset: the load is cut by a series
       switch and out1 is lifted to the supply.
     - power bench: 0.82 nA per pixel in reset at tt, 0.96 nA at fast
       (CI run of commit b91a3ae); -0.03 nA at tt and 0.11 nA at fast above
       the idle current (CI run of commit dce7968)
   * - 16
     - Threshold line kicked at reset. At tt the pixels above 1.5 nA fire
       2.3 to 3.5 us before their node crosses the tap, and at fast one
       pixel moves the line by 6 mV.
     - serious
     - Line error at a 5 nA crossing measured with all 16 pixels resetting
       and locking, held to 0.5% of the swing.
     - row vth_line, open: 0.454, 1.510 and 1.520% at tt, slow and fast on
       the extracted pixel with the buffer's cross-coupled loads (CI run of
       commit dce7968)
   * - 17
     - Release read during precharge. The synchroniser is two flops deep
       and precharge lasts two cycles, so a row still pulled low is
       released after one cycle.
     - serious
     - Release judged only on samples taken after precharge ends, with
       four released samples in a row.
     - row frame_stuck
   * - 18
     - Controller inputs. start and the release of rst_n are not
       synchronised, start is level-sensitive, fuse_code moves vth_code
       mid-frame, rows pending at the time-out or without a column request
       are dropped silently, and vth_code is unknown after reset.
     - serious
     - Synchronised rising edge of start, synchronised reset release,
       fuse_code latched at frame start, pending rows served, event_flag,
       vth_code 8 from reset.
     - rows frame_reset, frame_start, frame_fuse, frame_timeout_rows,
       frame_mute
   * - 19
     - Figures not checked. Event times are never compared with firing
       times, a second rise on a request line is not seen, lost
       co-simulation steps are not counted, and the C_int ramp measure has
       no known-answer test.
     - serious
     - Event time against the waveform, double firing and flagged rows
       counted as faults, lost steps printed, tests for every missing input
       and range bound, and a known-capacitor deck.
     - tests/test_column_figures.py; column.faults
   * - 20
     - Bench stand-ins. The delay bench acknowledges through an RC and
       starts with its latch metastable, and the noise bench forces a latch
       node and prints a figure at the edge of its search window.
     - minor
     - Grant through kit flip-flops on a 1 MHz clock, every bench started
       by a reset pulse, no figure without a bracketed balance point.
     - delay, comparator_noise
   * - 21
     - Verification time. The sign-off took 8 to 9.5 hours of one thread,
       80% of it in the 30 uniform samples.
     - serious
     - xtrtol back to 7, gmin 1e-15 and abstol 1e-13 in the column rig,
       which halves the time points; the uniform bench stops at the last
       firing; gmin stepping from 1 uS.
     - doc/bench_times.rst: about 175 min of one thread and 25 min of CI
       in the final run (commit e6c9e11), 231 and 31 min in the run before,
       so the margin is thin

5. Review of the revised plan
=============================

The revised comparator load, the ladder's well capacitance and the budgets
were read again by hand from the kit's model parameters. The table below
lists the findings.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - A replica that sets each load equal to its whole tail leaves out1
       unable to switch, and a plain 2:1 replica leaves a code-dependent
       offset of 2 to 14 mV at slow.
     - serious
     - The replica is a whole first stage with both gates on vth.
     - function at every corner
   * - 23
     - Two high-impedance poles in the load_bias loop, about 1 degree of
       phase margin with a plain OTA.
     - serious
     - Dominant pole on the OTA output (2.45 pF), vbp driven by a source
       follower and never decoupled.
     - stability: 61.3 degrees worst, at fast (CI run of commit dce7968)
   * - 24
     - The delay formula assumed a mirror. With a fixed half-tail load
       only half the differential current reaches out1.
     - serious
     - Budget with 8 n U_T, cascode on the threshold side.
     - request_delay at slow (open)
   * - 25
     - With 1.2 pF of n-well on the ladder string the tap is still 65 mV
       off after a 32.8 ms hold at slow.
     - serious
     - Each element carries its n-well diode; the hold is 2^20 cycles from
       the measured ramps at slow and sf, 0 C; only the ladder bench ramps the string.
     - row settle_hold: 262 ms at slow against a hold of 2^20 cycles
   * - 26
     - A trim target of 100 counts cannot be reached at 1 MHz.
     - serious
     - Trim bench target of 400 counts. At 500 pA the default code gives
       471 to 496 counts, so 400 lies near the low end of the trim range,
       and at fast the range ends at code 0 (407 counts).
     - trim: met at every corner, 1.75% worst (fast)
   * - 27
     - The wide pair kicks the V_th line by about 1 mV per lock, and a
       uniform bench without the controller would hide the pile-up.
     - minor
     - The uniform bench keeps the controller and its locks.
     - fpn
   * - 28
     - A fixed-load first stage alone takes 88 to 114 us at slow.
     - serious
     - out1 rests near the next stage's trip before the crossing.
     - request_delay at slow (open)
   * - 29
     - A clamp on fixed devices does not track: the second stage tripped in
       reset at ff and fs.
     - serious
     - Clamp level and second-stage trip both from load_bias.
     - request_delay and function at every corner and crossing

6. Second reading of the plan
=============================

A second reading of the plan and the specification added two cases, which
the table below lists.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - A 5.7 ms frame time-out locks dim pixels that have not yet fired. At
       0.55 V, code 15 and 50 pA the swing is 0.286 V and T_int is 5.73 ms
       with 1 pF, and a higher C_int fails at lower codes. The 5 pA stretch
       case needs about 40 ms.
     - serious
     - The time-out sits at the top of the 16-bit frame timer (65.5 ms at
       1 MHz), and a frame ends as soon as every row is served.
     - row dim_pixels_served (frame_timeout bench, pixels at 5.79 ms and
       40 ms); the 5 pA model case with the controller comes with the model
       (not built yet)
   * - 31
     - A frame started right after power-up uses a threshold that has not
       settled. At ss and 0 C the string of 96 separate n-wells has a
       time constant of milliseconds, and benches that start from an
       operating point never see it.
     - serious
     - After rst_n the controller holds start off for a fixed settle count,
       set from the ladder's settling after a supply ramp at slow.
     - row settle_hold (ladder bench, supply ramp from zero, against the
       hold, now 1,048,576 cycles)

7. Review of the column under uniform light
===========================================

A reading of the column's figures against the rows that they stand for
added three cases, which the table below lists. The row that is still
missed stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 32
     - Under uniform light the 16 tails pull V_th 7.5 mV low and vsp sags
       35 mV at slow, so requests come 20 us late.
     - serious
     - Buffer on vdd_periph, tenfold vsp follower, ladder one tap lower.
     - tint_uniform (open at slow), trim_frame, model_frame
   * - 33
     - No column-bench pixel sat at 500 pA, where the T_int row ends; there
       slow read 11.1%.
     - serious
     - Row 6 at exactly 500 pA, and the repair of case 32.
     - row tint_accuracy
   * - 34
     - At the fused code the 50 pA pixel fires 10.0% early at fast
       (leaking regeneration device, cathode switch) and the 500 pA pixel
       11.1% late at slow (request delay).
     - serious
     - Open; three attempts (doc/failures.rst 1.27).
     - row tint_fused (open)
