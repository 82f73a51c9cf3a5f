==============================
dome-spike production trim
==============================

1. Purpose
==========

The threshold code of each column is trimmed once in production and
fused, so that a uniform reference light gives a set count on the
column's reference pixel. The search counts the reference pixel crossing
alone, with the other 15 pixels locked, so it takes out the error of
C_int, the ladder tap and the comparator and readout delay of that pixel
crossing alone. In a frame under the same light all 16 pixels cross
together, and the count comes out a few counts higher (section 6). The
trim does not take out the mismatch between the pixels of a column, which
is the FPN.
The controller column_ctrl runs the search on chip, and the tester only
sets the light, starts the search and reads the result.

2. Conditions
=============

The trim is run under the conditions in the following table.

===================================== ===================================================
Item                                  Setting
===================================== ===================================================
Reference light                       uniform over the column, 500 pA of photocurrent per
                                      pixel (the reference pixel is row 0)
Supplies                              vdd_pix and vdd_periph at the values of use
Clock                                 1 MHz on clk
Tail and reference current            iref 0.8 nA, tail_code 3
trim_target                           400 counts
Settle count                          16,384 cycles (16.4 ms), a parameter of column_ctrl
Start                                 after rst_n and the power-up hold, before any frame
===================================== ===================================================

3. Sequence
===========

The tester goes through the following steps.

1. Apply the supplies, the clock, iref and the reference light, and assert
   rst_n.
2. Release rst_n and wait for ready, which rises after the power-up hold
   of 2^20 cycles (1.05 s).
3. Set trim_target to 400 and give one rising edge on trim_start. No frame
   may run before it, so that vth_code is still at the reset code 8.
4. Wait for trim_done. A search takes at most five trials of about 16.9 ms
   each, under 90 ms at 1 MHz.
5. Read trim_code and fuse it. In use, fuse_code carries the fused code
   to vth_code at the start of every frame.
6. Under the same light, run one frame at the fused code and check that
   row 0's event_time lies within 4% of the target. event_time is the same
   count that the search compares.

4. Search
=========

Row 0 is the reference pixel. In each trial the controller sets the trial
code on vth_code, holds reset for the settle count with the other 15
pixels locked after it, releases reset, and counts clock cycles until the
reference pixel's synchronised row request, less one cycle of synchroniser
latency. It keeps a bit of the code, from the top, if the count does not
exceed trim_target, since a higher code gives a lower threshold and a
longer integration. Of the last code kept and the next code up, the one
whose count is closer to the target is given on trim_code (the lower one
on a tie). The count of the next code up has always been measured already,
because it is the code of the last trial whose bit was dropped. Only when
every bit is dropped is code 0 measured in an extra trial.

5. Settle count
===============

A code step moves the charge of the tap tree and the buffer input onto
one node of the 96-element string, and at the slow corner that charge
spreads along the whole string. The settle count is taken from the
recovery of the V_th line after the code steps that a search makes, at
the slow corner, to within 0.5% of VDD - V_tap. That band leaves about 2%
of the 4% trim limit to half a code step (up to 1.45%) and one count
(0.25%). A single step from code 8 to 12 recovers in 5.2 ms at slow, but
the steps of a search add up, because each trial starts before the string
has absorbed the previous step. With 8,192 cycles a trial the worst path
(codes 8, 12, 14, 15) ended 0.56% off, and with 16,384 cycles every path
ends within 0.31%. At tt and fast a step recovers in 37 to 98 us.
Recorded in runs/trim.md. These recovery figures come from the
threshold buffer on vdd_pix and the taps 35 to 50, and were not measured
again on the present buffer and ladder.

A search started after frames at fused code 14 or 15 would need up to
17.1 ms at slow for its first trial, beyond the settle count. The trim is
therefore run before any frame, with vth_code at the reset code 8.

6. Results of the trim bench
============================

The trim bench runs the search on the drawn reference pixel at 500 pA
(C-only extraction) with the tail mirror, the ladder, the buffer,
load_bias, the request lines with their pull-ups, level shifters and
0.7 pF each, the other 15 pixels as their capacitance on the shared lines,
and column_ctrl through ngspice's d_cosim, doing the real search at 1 MHz
with a target of 400. It then runs step 6: one frame of the whole column
at the found code, all 16 pixels on transistors at 500 pA with the
controller in the run, and the real-number model on the same frame. The
following table gives its figures at each corner, from the CI run of
``.ci/run`` on commit 343e8dc, on the schematics of the other blocks.

====== ================================== ===== ========== ========== ==========
Corner Trials (code: count)               Code  Last trial Step 6     Untrimmed
====== ================================== ===== ========== ========== ==========
tt     8: 462, 4: 421, 2: 400, 3: 411     2     0%         406, 1.5%  15.5%
slow   8: 464, 4: 421, 2: 400, 3: 410     2     0%         402, 0.5%  16.0%
fast   8: 488, 4: 444, 2: 421, 1: 409,    0     0.5%       406, 1.5%  22.0%
       0: 398
====== ================================== ===== ========== ========== ==========

The frame of step 6 lies within 1.5% of the target at every corner, and 2
to 8 counts above the search's last trial, because all 16 pixels cross
together in it while the search counts the reference pixel alone. The
model on the same frame gives 401, 406 and 399 counts, 1.1 to 1.4% from
the transistors in T_int. At the default code the count is 15.5 to 22%
above the target, so the target lies in the lower half of the trim range,
and at fast the search ends on code 0, the bottom of the range, 0.5% under
the target. A part whose untrimmed count lies further than the trim range
from the target ends at code 0 or 15 and is screened out in step 6.
