========================
dome-spike design review
========================

1. Scope
========

The plan of the column was reviewed before any circuit was drawn, by reading
it against the specification and recomputing its budgets by hand from the
SKY130 model cards. Each finding below was raised with a concrete failing
case. A second reading of the plan and the specification added the last two
rows. The fixes are built into the first circuit, and the last column names
the bench or run that shows each one.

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
     - The controller subtracts its fixed latency, and the trim bench runs
       at a target of 100.
     - trim (not built yet)
   * - 12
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
   * - 13
     - A frame started right after power-up uses a threshold that has not
       settled. At ss and 0 C the string of 96 separate n-wells has a
       time constant of milliseconds, and benches that start from an
       operating point never see it.
     - serious
     - After rst_n the controller holds start off for a fixed settle count,
       set from the ladder's settling after a supply ramp at slow.
     - row settle_hold (ladder bench, supply ramp from zero, against the
       hold of 32,768 cycles)

3. Budgets that held
====================

The following budgets were recomputed and held in the review: untrimmed FPN
at a 2.8% sigma target with about 32 um2 of gate in the comparator's pair and
load, the ladder step with about 12 um2 of gate per element, the photodiode's
forward loss of 2 to 4% at 70 C, and the pixel-supply power at typical.
