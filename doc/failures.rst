==========================
dome-spike design failures
==========================

Each design failure met while building the column is kept here, with its
cause and its fix. Items written before the pixel was drawn (1.1 to 1.17,
2.1 to 2.7, 3.1 to 3.7 and 4.1 to 4.7) give schematic figures. The later
items use the column benches, which simulate the C-only extraction of the
drawn pixel with every other block on its schematic. The run named after
each item made its figures: "signoff sim BENCH at C" stands for
``signoff sim signoff/dome_spike.toml BENCH --corner C``, and a scratch
copy is a plain ngspice run of a copy of that bench or of a cell testbench
kept outside the project.

1. Pixel
========

1.1 First stage too slow
    The first comparator fired 50 us after the crossing at tt. Its mirror
    gate carried about 70 fF and its output 4 to 14 fF of gate. Cascodes on
    both pair drains, a 2 um2 mirror and a minimum inverter brought the
    delay to 16.1 us at tt. Run: signoff sim delay at tt.

1.2 Fired on reset release
    The 0.45 V step on V_n during reset pushed the mirror gate 80 mV above
    vdd_pix, and it had not recovered 8 us later, so the pixel fired as
    soon as reset ended. The mirror gate is now pulled to ground during
    reset. Run: signoff sim delay at tt.

1.3 Output boost latched
    An lvt pfet gated by the first-stage output, used to starve the mirror,
    latched the pixel as fired right after reset at L = 0.35 um, and at
    fast its zero-bias leakage fired a pixel still 30 mV above threshold.
    It was removed; only the regeneration from the inverter output remains. Run: scratch copies of the delay and harvest benches at tt and fast.

1.4 Detect node drooped at slow
    The precharged 1.8 V detect node fell 0.2 V in 400 us at slow, enough
    to fire dark pixels late in a frame, because its keeper gave 0.6 pA at
    0 C against about 2 pA of loss. The keeper was widened to W = 2 um,
    L = 0.35 um and the pull-down narrowed to W = 0.42 um. The node now
    holds at 1.97 V. Run: scratch copy of the delay bench at slow.

1.5 Comparator dead at fast
    The pfet_01v8_lvt mirror load leaked about 1 nA at zero gate drive at
    70 C, above the 0.2 nA tail, so no pixel fired at fast. The load is now
    a current source on the gate line vbp, which load_bias drives from
    vdd_periph and can lift above vdd_pix. Every pixel fires at fast.
    Run: signoff sim column at fast (0 faults).

1.6 Request delay of the mirror load at slow
    At slow the mirror needs about 0.27 V of gate drive, so the first-stage
    output travels 0.27 V before the inverter trips, and the tail node sits
    near 40 mV, which starves the tail unit. With an ideal threshold the
    delay is 32.4 us against 20 us. The mirror load was replaced (item
    1.5), and the delay of its successor is item 1.9. Run: scratch copy of
    the delay bench at slow with V_th from a source.

1.7 Offset of the mirror load
    The 2 um2 mirror sets a sigma(V_os) of 10.8 mV over 8 samples at tt,
    against 4 mV planned. A larger mirror slowed the first stage by about
    7 us at tt, so the delay and FPN rows pull against each other with this
    load. The offset of the present comparator is item 1.14. Run: signoff
    sim comparator_noise at tt with 8 samples; the slowing from a scratch
    copy of the delay bench.

1.8 False fire at reset release under mismatch
    In one of six mismatch samples at tt a pixel fired 9.9 us after reset
    release, with an FPN of 25.7%. Run alone, that sample (seed 5) found no
    operating point with gmin at 1e-18 and abstol at 1e-15: direct
    iteration, gmin and source stepping failed, and ngspice fell back to a
    transient start from zero, which left the V_th line at 12 to 26 mV
    against a tap of 250 to 430 mV. The frame therefore began from a state
    that was not the circuit's DC point. With gmin at 1e-15 and abstol at
    1e-13 the operating point converges by gmin stepping, every pixel fires
    416 to 498 us after release and the FPN is 4.41%. A column or uniform
    run whose log shows a transient start is now voided by the figures
    script. Run: plain ngspice copies of signoff sim uniform at tt, seed 5,
    with the first circuit.

1.9 First stage lags its input (open)
    With the clamp returned to the pixel's own tail node, which follows V_n
    until the crossing, out1 moved with the tail and the request took
    29.8 us at tt and 29.1 us at slow. With the clamp on the line vcl
    (item 1.16) out1 still rests 34 mV above the trip at the crossing, and
    only the pair's growing differential current, about 1 pA/us into about
    6 fF, pulls it down: 23.3 us to the trip at slow, then 5.4 us for the
    second stage, 3.2 us for the detect node and 1.3 us for the line and
    shifter. The request takes 27.08 us at tt, 34.13 us at slow and
    21.24 us at fast. Fewer trip units shorten it (21.2 us at tt) but bring
    the offset back (12.3 mV). Open. Runs: signoff sim delay at tt, slow
    and fast; scratch copies at slow (runs/pixel_comparator.md).

1.10 Second-stage trip off by the narrow-width effect
    A single W3.36 follower for vsp put the second stage's trip 60 mV from
    the replica's level. vsp now comes from eight W0.42 copies of the
    second stage. Run: scratch copy of the delay bench at tt.

1.11 Second stable state of load_bias
    With its trip reference fed from vbp, the bias loop had a second stable
    state at fs and 0.40 V, with vbp at its top and out1 at the tail. The
    reference now comes from vbn, and a matching sink takes it back out of
    the replica's tail. Run: scratch operating point at fs, 0.40 V, 70 C.

1.12 lvt second stage starved at fast
    With an lvt pfet second stage vsp fell to 0.18 V at fast, too low to
    drive the detect pull-down, and no pixel fired within 120 us. The
    second stage is a regular pfet. Run: scratch copy of the delay bench at
    fast.

1.13 Hysteresis at fast
    A longer reference diode in load_bias (L = 1.0 um) raised the first
    stage's gain, and the clamp's feedback through the tail then folded the
    transfer curve, so the noise bench found no balance point at fast. The
    diode is L = 1.5 um. Run: signoff sim comparator_noise at fast.

1.14 Offset of the clamped stage
    Over 10 samples at tt only 8 find a balance point within 60 mV, and
    those spread with a sigma of 23 mV, about 16 mV from pixel to pixel.
    The second stage trips where the clamp still conducts, so out1 is a low
    impedance there and the clamp's and the second stage's mismatch reach
    the input almost unattenuated. Fixed as item 1.16. Run: signoff sim
    comparator_noise at tt with 10 samples; a scratch bench with two pixels
    on one load_bias.

1.15 Early firing at sf (open)
    At sf, 0 C and 0.40 V the load needs vbp below ground, the bias loop
    sits at its lower end, and out2 rises about 120 us before the crossing.
    Open. Run: crossed-corner configuration, delay at sf_cold_low.

1.16 Clamp current stole the pair's tail
    In the third comparator the trip reference left the clamp carrying
    61 pA into the pixel's tail at the trip, so the first stage's gain
    there was only 1.65 and the clamp's and the second stage's mismatch
    reached the input (item 1.14). The trip reference is now eight
    clamp-sized units, and the clamp returns through a switch to the line
    vcl from load_bias instead of to the tail. sigma(V_os) is 4.37 mV over
    10 samples at tt, every sample with a balance point. Run: signoff sim
    comparator_noise at tt with 10 samples.

1.17 Phase margin of load_bias at tt
    Once the replica's out1 had its full gain, the load_bias loop kept only
    34.7 degrees at tt. The OTA pair is now W1 L1 and its compensation MIM
    50 x 50 um, which gives 64.3, 78.8 and 62.3 degrees at tt, slow and
    fast. Run: signoff sim stability at tt, slow and fast.

1.18 Operating point lost under mismatch (open)
    With load_bias in the column, some mismatch samples of the uniform
    bench found no operating point: dynamic gmin stepping from its default
    1 mS failed, then true gmin stepping and source stepping (KLU reported
    a singular matrix at out2), and ngspice fell back to a transient start,
    which voids the run (item 1.8), or stepped for over 20 minutes at
    slow. Dynamic gmin stepping from 1 uS (gminfactor 1e4) with up to 1000
    iterations a step (itl1) converged in the six samples tried on commit
    48600b4 (tt and slow, samples 1 to 3), in 3,300 to 7,600 iterations or
    50 to 100 s, against 7,195 iterations for tt sample 1 before, and the
    column rig now sets both. A shunt of 1 fS on every node, gminfactor
    1e5, and the lock lines held at the controller's reset state during
    the operating point did not help. With vsp decoupled and the new
    threshold buffer, 4 of the 30 samples of the CI run still found none
    (slow samples 2 and 7, fast samples 2 and 3), so the FPN row has no
    figure. Open. Runs: operating-point copies of signoff sim uniform at tt
    and slow, samples 1 to 3, with ngspice's iteration counts (rusage); the
    CI runs of commits dce7968 and e6c9e11.

1.19 Wiring of the drawn pixel on the comparator's nodes (open)
    The first drawings routed every net on metal2 tracks out to spines in
    the cell's margin. Their extractions put 10 to 26 fF on out1, out2 and
    detect_n against 2 to 4 fF of estimates, and the request took 56.94 us
    at tt and 80.75 us at slow (CI run on commit b91a3ae). The comparator
    is now one group: the pair in the second row, with the cascode node
    brought up through a slot in its middle and C_int centred over it, and
    every other comparator device in the row above. M17, M49, M18, M22 and
    M23 have their gate contacts drawn below, so out1 and detect_n are
    reached only from the channel under that row, and out2 runs on metal2
    inside the row. No other track comes within two tracks of these nodes,
    because sidewall coupling on metal2 falls off slowly. The extraction
    gives 3.60 fF on out1, 2.70 fF on out2 and 3.40 fF on detect_n, of
    which 0.12, 0.10 and 0.36 fF go to switching nets, in 2229 um2 instead
    of 3066 um2, and pd_k's coupling to switching nets fell from 6.9 fF
    (extraction of commit fdfc668) to 0.17 fF. The request takes 34.96 us
    at tt and 46.36 us at slow, against 23.10 us at tt on the schematic
    without wiring. Of the 11.7 us that the wiring still added at tt on
    commit 1ebb241, 6.6 us sat on out1 (0.9 us of them in its 0.16 fF to
    out2, inside M14 and M17), 2.2 us on out2, 1.6 us on the cascode node
    and none on detect_n. Open while the request delay is missed. Runs:
    signoff run of the pixel and signoff sim delay at tt and slow on
    commit 1770c48; signoff sim delay at tt with --schematic; the delay
    bench on extractions less one node's wiring (pixel comparator
    attempts, drawn pixel).

1.20 No firing under uniform light
    In the uniform bench (16 pixels at 500 pA) no pixel fired within the
    0.7 ms frame, while every pixel fired in the column bench, where the
    pixels cross one after another. The line vsp was the node between
    load_bias's current source of 40 units and its eight replica second
    stages, so all the current it could give was those 40 units. When the
    16 comparators balanced together, their second stages asked for about
    64 units, vsp fell from 0.83 to 0.58 V, out1 went to 0.05 V and out2
    never passed 25 mV. vsp is now driven by an lvt source follower (whose
    bias item 1.24 raised), at the density of its level diode in series
    with the replica, so the line keeps the replica's level at no load. At
    about 11 nA it sagged by about 35 mV when all 16 pixels tripped. Runs:
    signoff sim uniform at tt without mismatch, before (no firing) and
    after (every pixel fired, T_int 546.7 us); plain ngspice
    copies of that run with vsp, vcl, out1 and out2 saved.

1.21 One pixel fires early in a mismatch sample (open)
    In uniform sample 2 of commit 48600b4, row 3 fired well before the
    others at every corner: 429 us against a median of 513 us at tt, 396
    against 550 us at fast, and 59 us after reset release at slow. The same
    pixel is early at every corner, so it is mismatch, not noise. With vsp
    decoupled (item 1.22) slow sample 1 still has such a pixel (row 13 at
    66 us). The suspected cause, not yet shown by a probe: the clamp holds
    out1 about 34 mV above the second stage's trip, and the clamp diode and
    the second-stage pfet are both W0.42 L0.42, whose threshold mismatch is
    of the same order, so in a few pixels of a hundred out1 rests at or
    below the trip and a small step fires the pixel. Larger clamp and
    second-stage devices (with their replicas in load_bias) would match
    better, but the second-stage gate sits on out1, where each femtofarad
    costs about 1.8 us of request delay. Open. Runs: signoff sim uniform at
    tt, slow and fast with 3 samples on commit 48600b4, and at slow and
    fast with 2 samples on commit 120291d.

1.22 Resting pixels tripped by a switching neighbour
    With vsp driven by a follower and the comparator drawn as one compact
    group, the column bench at slow gave 2 faults: the 50 pA pixel fired
    with the 68 pA pixel, 1.2 ms before its own crossing, while its V_n was
    still 45 mV above V_th. When a second stage switches, its out2 and the
    sink draw a burst of charge from vsp, which fell by 25 mV, and the
    step reaches every resting out1 through the gate of its second-stage
    pfet. out1 now carries only 3.6 fF of wiring, so the step is larger
    than it was on the first drawing. A 3.2 pF MIM on vsp in load_bias holds
    the line, and the column bench then gave 0 faults at tt, slow and fast,
    with the T_int error within 6.0 to 9.3% (it had been 7.4 / 25.7 /
    10.1%). Runs: signoff sim column at tt, slow and fast, before and after;
    a plain ngspice copy of the slow run with vsp, vbn, vcl, vth and both
    pixels' out1 and out2 saved.

1.23 Early trip at ff, 70 C and 0.40 V
    At the crossed corner ff_hot_low the delay bench printed -4.8 us. Its
    pixel trips while V_n is still about 1 mV above V_th: out1 leaves its
    clamp level of 0.27 V as V_n comes within 40 mV, the second stage
    starts to conduct about 13 mV above V_th, and regeneration takes over
    at out1 = 0.21 V, about 1 us before the crossing. The firing then
    kicks the bench's V_th line down by 10 mV, which moves the measured
    crossing to 4.8 us after the request. The early trip is small, but the
    clamp sits 80 mV above the replica's trip level there (0.27 against
    0.19 V), so the request delay at this corner depends on how soon the
    pair starts to steer, and the bench's crossing time is not reliable
    when the line is kicked before it. Run: a plain ngspice copy of
    signoff sim crossings/crossings.toml delay at ff_hot_low, commit
    dce7968, with out1, out2, vsp, vcl, vbp and the replica saved. With
    the buffer of item 3.11 the line is no longer kicked and the delay
    bench prints 3.2 us at this corner (signoff sim crossings/crossings.toml
    delay at ff_hot_low on commit 55eaf14); where the pixel trips against
    its crossing was not measured again.

1.24 Requests delayed when every pixel crosses at once
    Under a uniform 500 pA without mismatch every pixel requested 491.1 us
    after reset release at tt, 11.5% over the equation, and 524.4 us at
    slow (22.1%), while one pixel at 500 pA with the other 15 dark took
    473.7 us at tt. Two shared lines were pulled by the 16 pixels
    together. Each pixel's tail follows its integrating node down until
    the crossing and draws about 4 pA from the V_th line through its input
    device, 65 pA in all at slow, and the buffer on vdd_pix, biased at
    0.36 nA there, let the line fall 7.5 mV under the tap (2.2 mV at tt).
    As out1 nears the trip, every second stage draws a few nanoamps from
    vsp, and the follower, biased at about 11 nA, let vsp sag by 35 mV, so
    out1 had to fall that much further. The buffer now runs from
    vdd_periph with a pfet pair, lvt cascodes on the pair gates and a 9 nA
    tail (11 Mohm closed loop), and the vsp follower carries about 110 nA
    from its own sink diode, so its 100 sink units stay off vbn. With the
    ladder and the sp_gate capacitor of item 1.26, T_int under uniform
    light is 8.1% over the equation at tt, 10.1% at slow and 5.1% at fast,
    and the V_th line row is met. At slow vsp still sags by about 10 mV
    (item 1.25). A follower at about 210 nA, without the sp_gate
    capacitor, let reset release kick sp_gate by 31 mV through its larger
    gate, and every resting pixel of the column bench at slow then fired
    with the 792 pA pixel. Runs: signoff sim uniform with --samples 0 and
    signoff sim column at tt, slow and fast; plain copies of the uniform
    deck with the shared lines saved, all 16 pixels at 500 pA against
    pixel 0 alone (runs/uniform_light.md); the CI run of .ci/run on commit
    343e8dc.

1.25 T_int at 500 pA at slow (open under uniform light)
    With one pixel at exactly 500 pA in the column bench (item 4.19) the
    T_int error at slow was 11.1% against 10%. The request follows the
    crossing by a nearly fixed time, 54 us at slow in the column, which
    passes 10% of T_int near 450 pA. With the repairs of items 1.24 and
    1.26 the column gives 8.5% at slow, but under a uniform 500 pA it
    gives 10.1%. One pixel alone at slow takes about 42 us from its
    crossing to its request, 7.9% of T_int, but under uniform light about
    50 us, because vsp still sags by about 10 mV as all 16 second stages
    near their trip. Six trip units instead of eight, so out1 rests about
    10 mV nearer the trip, gave 8.9% under uniform light but made the 50
    pA pixel fire 10.9% early at ff, 70 C, 0.55 V with vdd_periph at 1.98
    V (10.6% before). A follower at about 210 nA gave 9.1%, but the column
    bench at slow then fired resting pixels together with a firing one, as
    did seven trip units with that follower. Open. Runs:
    runs/uniform_light.md, plain copies of the uniform deck at slow with
    the shared lines saved on the netlists of commit 343e8dc, and the CI
    run of .ci/run on that commit.

1.26 Trim target out of reach at fast
    With the repair of item 1.24 the trim search ended on code 0 at fast,
    the bottom of its range, and the frame under the same light counted
    418 there, 4.5% over the target. The target of 400 counts stands for
    1 pF, 0.2 V and 500 pA, while C_int is 0.98 to 1.22 pF over the corners
    and the request adds 25 to 50 us, so the target lay near code 0 at
    every corner. The ladder's taps now sit one element lower (34 to 49 of
    96, 0.197 V of swing at code 8 and 0.45 V), and the frame counts 406,
    402 and 406 at tt, slow and fast (codes 2, 2 and 0). With that ladder
    the column bench at slow fired the three dimmest pixels with the
    126 pA pixel: the firing pixel kicked vsp, the follower's gate sp_gate
    followed through its gate capacitance, and vsp overshot. A 1 pF MIM on
    sp_gate holds the gate, and the column bench gives no fault. Runs:
    signoff sim trim and column at tt, slow and fast, before and after
    (runs/uniform_light.md).

1.27 Dim pixels early at the fused code at fast
    At fast the trim search fuses code 0, the smallest swing of the range
    (0.195 V at 0.55 V). In the column at that code the 50 pA pixel fired
    10.2% early, and 11.8% with vdd_periph at 1.98 V, while every bench ran
    at the reset code 8 only. At ff and 70 C the lvt regeneration device
    M14 leaks into out1 with its gate near 0 V and starts regenerating as
    out2 lifts, so out1 falls while the pair carries less than half the
    tail: on the schematic the pixel requested with V_n 26 mV above the
    line, and 1 mV above with M14 taken off out1. The cathode switch M2
    leaked about 1.6 pA off V_n. M2 at L 4 with, in load_bias's replica
    first stage, an off lvt device of M14's width at twice its length (so
    the load supplies about half of M14's leakage) gave 7.5% at fast and
    9.1% at the 1.98 V crossing in the column at code 0, but in the CI run
    of commit 3da6b08 T_int under uniform light at tt rose from 8.1% to
    12.4% (one pixel 18 us behind the other 15) and the V_th line error at
    slow from 0.44% to 2.10%, so it was reverted. M14 gated by fired gave
    3.8% at the crossing, but the delay bench's request delay at fast rose
    from 27.0 to 40.9 us, because the early trip had been shortening it.
    M2 at L 8 gave 9.9%, but four pixels of the drawn column fired within
    one time step of 1 us at fast, a run not repeated with a smaller step,
    and it was left out. On the present circuit the trim bench's frame at
    the fused code gives 10.03% at fast, and 11.14% at slow, where code 2
    leaves the 500 pA pixel late by its request delay (extracted pixel,
    CI run of commit 72fd153). The case is open (row tint_fused). Runs: scratch
    configurations with the edited netlists and the drawn pixel, signoff
    sim trim at tt, slow, fast and ff_hot_high on commit cdedcc1, and the
    CI runs of .ci/run on commits 3da6b08 and 72fd153 (runs/fused_code.md).

2. Request line and level shifter
=================================

2.1 Level shifter stalled after release
    The first shifter turned its release mirror off with its own output.
    The hold node stopped near 1.4 V and the output inverter drew 113 nA at
    tt. The mirror is now cut through a chain of four long inverters, so
    the hold node reaches the rail before the current stops. Run: scratch cell testbench of the shifter at tt.

2.2 Hold node left low at slow
    The release mirror was cut before in_n had fallen, while the hold
    pull-down was still on, and the hold node settled at 1.3 to 1.6 V with
    4 to 30 nA from vdd_periph. A cut device gated by in_n was added in
    parallel, and the mirror gain raised to 4. Run: scratch cell testbench of the shifter at slow.

2.3 Input trip too low
    A strong lvt pull-down on in_n held the input inverter's trip near
    0.06 V at slow. A weak regular nfet now holds in_n, and a stronger lvt
    pull-down is enabled only while the output is high. Run: scratch cell testbench of the shifter at slow.

2.4 Glitch on the request edge
    When the delayed output rose it joined the discharged tail node to the
    mirror node, and the pulse pushed the hold node back up for about
    0.5 us. The input nfet was moved above the cut devices. Run: scratch cell testbench of the shifter at tt.

2.5 Shifter slow at slow (open)
    The request edge takes 1.4 us at slow with a sharp input and 2.0 us
    with the pixel's own pull-down, against a 1 us share of the delay
    budget. The input inverter switches only once the line is below about
    0.08 V, because its pfet gives about 2 nA at slow. Run: scratch cell testbench of the shifter at slow, with a 0.7 pF line.

2.6 Waiting rows lifted by every precharge pulse
    With one precharge line for the whole column, each event's precharge
    pulse lifted the lines of every row still waiting, against their
    pixels' pull-downs, and each lifted line toggled its level shifter
    twice. Under a uniform 500 pA, where up to 15 rows wait at once, this
    cost 2 us of contention per waiting row and event, and about 27 min of
    CPU for one sample of the uniform bench. The controller now drives one
    precharge line per row and one for the column line: all of them in
    reset, and after an event only the served row's line and the column
    line. Run: signoff sim uniform at tt with 2 samples.

2.7 False request at fs and 0.40 V
    At fs, 70 C and 0.40 V the lvt pfet of the shifter's input inverter
    leaked 4.8 nA at zero gate drive, against 1.4 nA from the regular nfet
    pull-down, and the output sat at 0.6 to 0.9 V, a false request. The
    pull-down is now an lvt nfet W1.4 L0.15, which adds 0.31 us at slow.
    Run: crossed-corner configuration, delay at fs_hot_low.

3. Threshold ladder and buffer
==============================

3.1 Buffer offset over the corners
    The first vth_buffer, a plain five-transistor OTA with an lvt nfet pair
    on an lvt pfet mirror, had a systematic offset of -4.6 mV at slow and
    8 to 10.6 mV at fast, and longer loads moved the error to slow (up to
    -61 mV). The lvt pfet's zero-bias current spans about four decades from
    slow to fast, some 0.36 V of gate drive at a fixed current, more than a
    0.40 V supply leaves. A symmetrical OTA puts both pair drains on pfet
    diodes, so the mirror errors are common to both paths, and the offset
    is now 0.5 mV at tt and slow and 2.8 mV at fast. Run: scratch copies of the ladder bench at tt, slow and fast.

3.2 Tap pulled down by gmin at slow
    At slow the tap sat at 0.058 V instead of 0.221 V and the smallest step
    was 0.37%. ngspice puts 1 pS of gmin across every junction of the tap
    tree, against a tap of 45 Gohm carrying 2 pA. Every deck that holds the
    ladder now sets gmin to 1e-18. Run: signoff sim ladder at slow.

3.3 Code step stalled at slow
    A transient after a code step stalled 6 mV short of the operating point
    after 50 ms, because the default abstol of 1 pA is the size of the 2 pA
    string current. The ladder bench sets abstol to 1e-16 and reltol to
    1e-4, and the step then settles in about 17 ms. The column benches set
    abstol to 1e-15. Run: scratch copy of the ladder bench at slow.

3.4 Settling at slow
    From a supply ramp the tap settled in 22 ms at slow, within the
    controller's first hold of 32,768 cycles, but the n-well capacitance of
    the 96 elements was not in the schematic. Each element now carries the
    kit's n-well diode (16 to 18 fF), and the tap settles in 262 ms at slow.
    The hold was set to 2^19 cycles (524 ms at 1 MHz), and then to 2^20
    cycles after the crossed corner sf, 0 C needed 888 ms (doc/crossings.rst).
    Run: signoff sim ladder at slow.

3.5 Line restoring time (open)
    The buffer restores the V_th line with a time constant of about 86 us
    at tt and 390 us at slow, longer than the tens of microseconds planned
    against the kicks of locking pixels. The kick itself is estimated at
    0.2 mV on about 0.9 pF and has not been simulated with the real pixel. Run: signoff sim stability at tt and slow; the kick is a hand estimate.
    The buffer of item 3.8 brings the time constant to 23 us at tt and
    132 us at slow. Run: signoff sim stability at tt and slow on commit
    e07884d.

3.6 Delay bench blind at slow
    The delay bench found no request at slow in the CI run of commit
    0762b3e, because it left gmin at its default and its ladder tap sat at
    58 mV (item 3.2). With gmin at 1e-18 the delay at slow is 31.94 us,
    the miss of item 1.6. Run: the CI run, then signoff sim delay at slow.

3.7 Code step slow to settle at slow
    After a code step the tap needs 98 ms at slow to settle within 0.1% of
    the swing, not the 1 ms expected from the tap tree alone. The step moves
    the charge of the tap tree and the buffer input onto one string node,
    and that charge spreads along the whole string. The trim search's
    settle count must come from this figure. Run: signoff sim ladder at
    slow (code_step_settle_us).

3.8 Threshold line kicked by the pixels
    When reset clears the latches at frame start, all 16 integrating nodes
    rise from ground to VDD, and in the drawn pixel each is coupled to vth
    by 0.49 fF of wiring. The pixels' tail and cascode nodes then settle for
    tens of microseconds and push a steady current into the line, and vbn
    is kicked by 58 mV and needs about 300 us to recover. On the extracted
    pixel the first buffer, with a unity-gain frequency of 1.45 kHz at tt,
    left the line off by 1.51% of the swing at tt, 5.17% at slow and 2.33%
    at fast against 0.5%. A 10 pF line capacitor made it worse (3.42% at
    tt). With the 0.49 fF removed from the extraction the first buffer gives
    0.71% at tt, so the drawn pixel should keep pd_k away from vth.

    The buffer now has cross-coupled pfet loads at 0.57 of a diode, which
    give nearly four times the gain at the same current, outputs at twice
    the diode current and 0.3 pF of decoupling. Its unity-gain frequency is
    6.96 kHz at tt with 70 deg of phase margin, and the line is off by
    0.275% at tt and 0.221% at fast. The loads and the sink mirror are long
    because shorter loads sit in triode at fast. The buffer's offset then
    follows vbn by 0.13 mV per mV, and the line follows the recovery of vbn
    (1.37% at fast). Pixel-supply power at tt is 2.95 nW.

    At slow the line is still off by 1.83%. The tap has not settled from the
    step from code 0 to code 8 as the controller comes up (item 3.7), and it
    accounts for 0.48% by itself. At 0.40 V the loads take 0.35 V and the
    input pair nearly all of the 0.22 V input, so the tail node sits near
    7 mV and the buffer draws 0.36 nA against 1.50 nA at tt. The line is
    then still 2.3 mV above the tap from the power-up lock when the frame
    starts. Runs: signoff sim power and stability at tt, slow and fast on
    commit e07884d, and scratch copies of the power bench for the causes
    (Threshold line at reset release: attempts).

    The buffer of item 3.11, on vdd_periph, leaves the line off by 0.058%
    at tt, 0.38% at slow and 0.049% at fast. Runs: signoff sim power at
    tt, slow and fast on commit d6c5186.

3.9 Trim trials too short at slow
    A settle count of 8,192 cycles covered the worst single code step of
    the search at slow (8 to 12 in 5.2 ms), but each trial then started
    before the string had absorbed the previous step, and the path 8, 12,
    14, 15 ended 0.56% of the swing off. With 16,384 cycles every path of
    the search ends within 0.31%, inside the 0.5% band that the trim
    error leaves. Run: ``signoff sim runs/trim_settle.toml trim_settle``
    at slow (runs/trim.md).

3.10 Tap inaccurate under the default charge tolerance
    With the column rig's options the tap at slow ended a trim trial 1.7
    to 3.8% of the swing off, because the default chgtol of 10 fC is more
    than a string node holds. abstol made no difference. chgtol at 1e-20
    brings the trials within 0.02% of the ladder bench's options, whose
    reltol of 1e-4 would triple the time points of the trim bench. Run:
    copies of the settle deck at slow.

3.11 Threshold buffer held off by the pixels' tails
    The buffer on vdd_pix could not hold the line against the 16 tails
    falling together (item 1.24). Moved to vdd_periph, its pfet pair
    needs a source well above the 0.2 V input, and its systematic offset
    followed the pair's drain voltages, 2.5 mV at slow with an lvt pair and
    an lvt mirror. lvt cascodes with their gates on the pair gates put both
    pair drains at the same level, and the offset is 0.9, 2.0 and -0.7 mV
    at tt, slow and fast. The loop has 87 deg of margin at every corner, and
    the pixel-supply power at tt fell from 2.93 to 2.26 nW while the
    peripheral supply carries about 110 nA more. Runs: scratch decks of the
    buffer on the tail mirror at each corner; signoff sim stability, power
    and ladder at tt, slow and fast.

4. Benches
==========

4.1 Column bench too slow with an analog clock
    With the 1 MHz clock as an analog source through a kit buffer, every
    edge cost about 20 time points of the whole column: 45 points and
    3.9 s of CPU per simulated microsecond, hours for one frame. The clock
    reaches only the controller, so it is now a digital source into the
    co-simulation, and the column takes steps of up to 1 us between events. Run: scratch copy of the column bench at tt, 20 us, with rusage.

4.2 Controller lost after the first analysis
    With Icarus behind d_cosim, the AC run of the C_int replica consumed
    the only run of the Verilog simulation, and the controller was dead in
    the frame that followed. Run: scratch copy of the column bench at tt.

4.3 Time reversal with Icarus
    The Icarus shim cannot step back when ngspice rejects a time point, and
    printed an error at every such rejection. The controller now runs
    verilated, whose shim evaluates only on input changes and has no time
    of its own. Run: signoff sim column at tt, with a 1.3 ms frame.

4.4 Event strobe lost in the co-simulation
    In one frame at tt a row was reported by the controller, and its
    address reached the bench, but its one-cycle event_valid strobe did
    not. An output of d_cosim that changes inside a time step which ngspice
    then rejects is not sent again after the step is retried. Events are
    now logged from the Verilog side of the co-simulation. The same loss
    could strike an ack or lock edge, which the column figures would count
    as a fault; the frequency of such losses is watched in every column and
    uniform run ("XSPICE time is behind vtime" in the run log). Run: signoff sim column at tt.

4.5 Operating point of the column for an AC run
    C_int was first taken from an AC run of a replica pixel in the column
    benches. With mismatch the second operating point of the whole column
    failed (gmin and source stepping, then the transient fallback), which
    voided the run. The replica's integrating node is now ramped up and
    down by 20 mV within the transient, and C_int is the difference of the
    two ramp currents over twice the slope, which cancels leakage. At tt
    this gives 1.028 pF, where the AC run gave 1.047 pF with the replica's
    reset switch on. Run: signoff sim uniform at tt, sample 2, and a scratch copy of it.

4.6 Error control tightened by the co-simulation
    Any XSPICE device makes ngspice cut trtol from 7 to 1 for the whole
    circuit, which doubled the time points of a frame. The rig sets xtrtol
    to 7, and with gmin at 1e-15 and abstol at 1e-13 the uniform sample
    takes 389 s instead of 705 s; the firing times move by at most 0.36%.
    Run: plain ngspice copies of signoff sim uniform and column at tt.

4.7 Event times behind the waveform
    The first event-time check allowed 150 ns beyond one cycle, and a tt
    frame gave 12 faults with lags of up to 10.9 cycles under the first rig
    options, then lags of up to 2.5 cycles at fast with xtrtol at 7. The
    request edge can fall inside one 1 us step, so its half-supply crossing
    is interpolated while the input bridge sees it only at the next time
    point above its threshold. The check now allows two maximum steps, and
    the column frame has no faults at tt, slow and fast. Runs: signoff sim
    column at tt, slow and fast.

4.8 Noise bench lost the mode latch between operating points
    The comparator_noise bench cleared the mode latch with a reset pulse in
    a transient and then ran op, tf and .noise, each of which solves from
    scratch. Reset rested at 0.3 V, which was meant to leave the latch one
    DC solution, but the latch keeps two stable states and a metastable
    one, and nothing carried the pulse's state over. Nearly
    every op fell back to dynamic gmin stepping, whose first step puts
    1 mS from every node to ground and discharges the latch. On the
    extracted pixel at fast the transient left the latch in sensing, and
    every op after it found the latch locked (sensing at 2.5 uV, hold at
    1.62 V), with out2 held at 28 nV at both edges of the window, so no
    figure was printed. On the schematic at fast 4 of the 23 ops of the
    search landed at the metastable point, which steered the bisection
    0.17 mV away from the balance point, and the figure of 0.425 mV came
    from there. The bench now writes the latch levels that the reset pulse
    leaves into a .nodeset, starts dynamic gmin stepping at 1 uS
    (gminfactor 1e4), which the latch's gates outdrive, and prints a
    figure only if every op of the search finds the latch in sensing. The
    transient operating point of ngspice, which stops unsettled after
    10 us, is switched off. The DC gain comes from an AC run at 1 mHz,
    which agrees with tf to six digits, because tf in ngspice-45 crashes on
    any deck with a .nodeset. Reset now rests at 0 V, and 0.3 V gives the
    same figure. On the extracted pixel the bench gives 0.333, 0.210 and
    0.179 mV at tt, slow and fast (offsets -0.22, -4.04 and 1.32 mV), and
    on the schematic 0.338, 0.413 and 0.463 mV (offsets -0.33, -1.25 and
    1.07 mV). Ten mismatch samples at tt on the extracted pixel all have a
    balance point, with offsets of -7.59 to 9.67 mV (sigma 5.25 mV) and
    noise of 0.094 to 0.480 mV. Runs: signoff sim comparator_noise at tt,
    slow and fast, with and without --schematic, and at tt with 10
    samples, on commit 2741945; the earlier bench at fast, with and
    without --schematic, on commit fdfc668, and plain ngspice copies of
    both.

4.9 Uniform bench stopped at its first time point
    The first cut of the stop at the last firing ended every run at time
    zero or could not find its node. The stop condition reads a node that
    the explicit save list did not hold, so it was saved alongside; and
    the peak holders took the request lines' levels at the operating
    point, where the lines can sit high before the controller runs, so
    every holder read as fired at once. Each holder's input is now held at
    zero until the start pulse ends. Run: signoff sim uniform at tt without
    mismatch.

4.10 Controller outputs cut back in the trim bench
    With d_cosim's default output delay of 1 ns, an output change inside a
    time step was cut back after the co-simulation had moved on, and nine
    "XSPICE time is behind vtime" lines appeared in one trim run at tt.
    The trim bench delays every controller output by 1.1 us, longer than
    its 1 us maximum step, and none appear at any corner. Every count is
    then about one cycle above T_int. Run: signoff sim trim at tt.

4.11 Kit cells missing from a command bench
    The first trim run stopped on an unknown subcircuit
    sky130_fd_sc_hd__buf_2, because $SIGNOFF_NETLIST holds only the blocks
    that the bench lists. The trim bench script now adds the kit cells that
    its deck uses. Run: signoff sim trim at tt.

4.12 Comparator delay negative at slow slopes
    The model bench's delay runs at 5 and 50 pA stopped at the request
    before V_n crossed the line, because the comparator trips 1 to 3 mV
    above the line at tt and about 15 mV above it at fast at 5 pA. The
    runs now also wait for the crossing, and the model takes the delay as
    negative and schedules the firing from its crossing equation. Run:
    signoff sim model at tt and fast.

4.13 Row line delay taken from a coarse run
    Taking the longest row line delay over all the model bench's runs
    picked 1.92 us from the 50 pA run, whose maximum step is 4.8 us,
    against about 0.14 us at tt. The row delay now comes from the 5 nA
    run, which has the finest step, and the pull-down's start is marked at
    0.9 vdd_pix, since the shifter had already switched when the line
    passed half of vdd_pix. Run: signoff sim model at tt.

4.14 Icarus crash on a queue in a task
    The first logic bench stopped with a segmentation fault in vvp before
    its first case. A queue declared inside an automatic task was the
    cause. The scoreboard sorts a fixed array instead. Run: Icarus 13 on
    the logic bench.

4.15 Trim wait passed on the previous result
    trim_done stays high from one search until the next one starts, so the
    logic bench's second search returned at once with the first search's
    code. The bench now waits for trim_done to fall before it waits for it
    to rise. Run: Icarus 13 on the logic bench.

4.16 Singular matrix in the model bench's runs without a grant
    ack_row floated in the model bench's delay runs that give no grant,
    the matrix was singular and the operating point fell back to a
    transient start. ack_row is tied to ground in those runs. Run:
    signoff sim model at tt.

4.17 No pixel fired in the model under Verilator
    The model cleared its photocurrents in an initial block, which
    Verilator can run after the testbench has set them. The model now
    relies on the default of 0.0. Run: Verilator build of the model
    bench's frame testbench.

4.18 Trim figure taken from the search alone
    The trim bench held the reference pixel alone on transistors, with the
    other 15 as capacitance, and took its figure from the search's last
    trial, so the frame that the trim procedure runs at the fused code was
    never simulated. On the circuit of commit 2b3ffed that frame counted
    423, 459 and 446 at tt, slow and fast (5.75, 14.75 and 11.5% against
    4%), and the model, which treats each pixel alone, differed from it by
    5.2 to 12.9%. The bench now runs that frame with all 16 pixels on
    transistors and the controller, and the model on the same frame, for
    the rows trim_frame and model_frame. Run: the trim bench of commit
    d04acd7 at tt, slow and fast.

4.19 No pixel at 500 pA in the column bench
    The column bench's currents were log-spaced from 50 pA to 5 nA, so the
    largest inside the T_int row was 428.8 pA, and the row read 9.27% at
    slow where a pixel at 500 pA read 11.1%. Row 6 now carries exactly
    500 pA. Run: signoff sim column at slow on commit 2b3ffed.

5. Controller flow
==================

5.1 One DRC marker of the router's check
    With the flow's stock settings, drt::check_drc on the final database
    reported one marker on li1 at the output pin of a nor2b_1, where the
    router's access via pad overlaps the leg of the L-shaped pin by 0.12
    by 0.065 um. The merged li1 is one legal polygon, the platform's
    KLayout deck and the router's own count found nothing, and moving the
    via by 0.06 um removes the marker, so it is taken for a checker
    artefact. With the present settings (item 5.5) the check finds no
    marker. That is because placement and routing changed, not because of
    a fix, and the count is unchanged, so such a marker would be counted
    again. Run: signoff sim flow, then drt::check_drc with -box around the
    cell (runs/flow.md, section 4).

5.2 DRC markers after extraction
    drt::check_drc run after extract_parasitics in the same OpenROAD session
    reported 17,097 markers on a clean layout, because extraction rewrites
    the wires in memory. The DRC check runs in a session of its own. Run:
    scratch flow runs.

5.3 STA without parasitics on most nets
    extract_parasitics left 3,811 drivers unannotated, and the fast hold
    slack read 0.387 ns instead of 0.530 ns. The STA now writes the SPEF
    and reads it back. Run: scratch flow runs.

5.4 Flow on one thread under signoff
    signoff sets OMP_NUM_THREADS to 1 for its simulators, and nproc
    follows it, so the flow would have taken about 40 minutes. The flow
    script counts the cores without that variable, and NUM_CORES overrides
    it. Run: signoff sim flow.

5.5 Flow routing time (open)
    Detailed routing of the 4,211 cells cost about 1,770 s of CPU, most of
    the flow's 2,360 s, with pin access computed twice and about 2,200
    violations at the router's first iteration. Pin access costs a great
    deal per master (fa_1 44 s, a flop 15 s, a NAND gate under 1 s), so
    adders are left to plain gates, the costliest masters are kept out of
    synthesis, routability-driven placement is off, met1 and met2 get
    more global routing reserve, and the detailed router reuses the
    global route's access points. The flow then takes about 1,890 s of CPU
    and 1,110 s of wall on 2 cores, still over the 15 minutes a run.
    Run: flow/run.sh on 2 cores (runs/flow.md, attempts 1 to 3).

5.6 Detailed route stopped after antenna repair
    With one site of cell padding, antenna repair added 2 diodes, and the
    second detailed route, told to reuse the global route's access points,
    found none for them and stopped on an assertion. The bench then fails.
    Dropping -no_pin_access avoids it at about 3 CPU minutes (attempt 5),
    but the landed settings are those of attempt 3, which still reuse the
    access points, so a change that makes antenna repair add diodes will
    stop the flow. Run: flow/run.sh on 2 cores (runs/flow.md, attempts 4
    and 5).

5.7 Global routing reserve without effect
    Layer adjustments given for the routing stages alone changed nothing,
    because the flow reads FASTROUTE_TCL at the floorplan and keeps it in
    the database. The file is set in flow/config.mk and the flow runs from
    the floorplan. Run: flow stages on 2 cores (runs/flow.md, attempt 2).
