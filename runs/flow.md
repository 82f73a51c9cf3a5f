# Flow bench: CPU time of the OpenROAD flow, and the router's li1 marker

Bench flow runs the stock OpenROAD flow on rtl/column_ctrl.sv for sky130hd (`bash flow/run.sh DIR`), then check_antennas and drt::check_drc on the final database and STA at the slow and fast corners with a 5% derate. Its rows are flow.violations (at most 0), slack_slow_ns and slack_fast_ns (at least 0). The project's sign-off must fit 200 minutes of one thread and every run 15 minutes of wall time on 2 cores, so the bench was aimed at under 10 CPU minutes.

Unless marked, runs were made with `taskset -c 6,7` and NUM_CORES=2 while a CI run used the other cores. CPU is the user time of the process and its children. The routing figures come from the flow's own logs (5_1_grt.log, 5_2_route.log).

## 1. Where the time goes

The earlier run with the stock settings took 2,362 s of user CPU and 653 s of wall time on 8 cores, and 1,224 s of wall time on 2 cores. Its stages are listed below (8 cores).

| Stage | User CPU (s) | Content |
|---|---|---|
| Synthesis | 26 | yosys and ABC |
| Floorplan | 10 | |
| Placement | 111 | routability-driven global placement 65 s |
| Clock tree | 21 | |
| Global route | 365 | pin access 314 s, incremental repair and routing about 50 s |
| Detailed route | 1,772 | pin access 386 s, then six iterations |
| Fill and final report | 29 | |

Pin access ran twice, once ahead of the global route and again inside the detailed router. The detailed router's first iteration ended with 2,244 violations, 1,253 of them met1 shorts, and the next two iterations each cost as much as the first.

The stock gcd design of the flow was run as a reference in a scratch folder. Its 543 instances took 530 s of user CPU and 527 s of wall time on 2 cores: 230 s in the global route stage and 213 s in detailed routing, of which pin access took 93 s and 105 s for 92 and 100 unique instances. Its first routing iteration ended with 154 violations (102 met1 shorts) and took 27 s for about 400 cells. Per cell, column_ctrl has about as many first-iteration violations (0.5 against 0.4) and costs about as much per iteration (0.1 s against 0.07 s). The installed OpenROAD is slow in pin access and in every routing iteration, and column_ctrl has ten times as many cells as gcd and more than twice as many masters.

Pin access alone on the clock tree database (`pin_access` in openroad, 2 threads) took 381 s of user CPU and 193 s of wall time. A perf profile of it spent about 45% of its samples in malloc and free, called from the setup of the design rule engine that checks each access via.

Pin access costs little per instance but a great deal per unique instance (master and orientation). Each master below was placed alone at four flop sites of the clock tree database and pin_access was run in one thread.

| Master | User CPU (s) | Master | User CPU (s) |
|---|---|---|---|
| fa_1 | 43.5 | and3_1 | 5.1 |
| dfrtp_2 | 17.3 | edfxtp_1 | 4.2 |
| dfrtp_1 | 15.7 | buf_16 | 4.0 |
| dfstp_1 | 15.1 | a222oi_1 | 3.9 |
| dfstp_2 | 14.9 | buf_12 | 1.5 |
| mux4_4 | 21.5 | and3_2 | 0.9 |
| mux4_1 | 10.8 | buf_8 | 0.7 |
| mux4_2 | 7.7 | nand2_1 (all 521 instances) | 1.3 |

The sum over the 136 masters of the clock tree database was 226 s, and fa_1 alone was a fifth of it.

## 2. Attempts

Each attempt is listed with what was changed, what it gave and what it cost. Attempts 3 to 5 are full runs of `flow/run.sh`, and their CPU and wall times include the antenna and DRC checks and both STA corners.

| No. | Change | Result | CPU, wall |
|---|---|---|---|
| 1 | Stock settings, up to the clock tree (`make cts`) | 3,904 cells from synthesis. Global placement took 71 s of the 182 s. | 182 s, 231 s |
| 2 | From attempt 1: FASTROUTE_TCL with layer adjustments, and `-no_pin_access` in DETAILED_ROUTE_ARGS (`make do-5_1_grt do-5_2_route`) | The layer adjustments had no effect, because FASTROUTE_TCL is read at the floorplan and kept in the database. The detailed router skipped pin access and its first iteration ended with the same 2,244 violations, type by type, as the run that computed pin access again. The run was stopped after that iteration. | global route 492 s (pin access 428 s), first iteration 406 s |
| 3 | Adders left to plain gates (ADDER_MAP_FILE empty), the expensive masters of section 1 in DONT_USE_CELLS, routability-driven placement off, met1 and met2 adjustments of 0.5 and 0.4 in FASTROUTE_TCL, and `-no_pin_access` | 4,554 cells besides fill and tap, 242 unique instances (227 before). Pin access 359 s. Global route usage of met3 and met4 rose from 7% and 12% to 21% and 22%. Violations by iteration: 1,753 (807 met1 shorts), 779, 730, 60, 2, 2, 0. violations 0, slack_slow_ns 0.4675, slack_fast_ns 0.1571. | 1,929 s, 1,157 s |
| 4 | As 3, with one site of cell padding in global and detailed placement and adjustments of 0.6 and 0.45 | Pin access 184 s. Violations by iteration: 1,132 (375 met1 shorts), 279, 202, 3, 0, in 709 s of CPU. Antenna repair then added 2 diodes, and the second detailed route, without pin access, stopped on an assertion in its guide processing, because the diodes had no access points. | flow 1,100 s, 662 s up to the crash |
| 5 | As 4 without `-no_pin_access` | 4,567 cells besides fill and tap. The same routing as attempt 4, then 2 diodes and a second detailed route of about 310 s of CPU, with pin access. violations 0, slack_slow_ns 0.5716, slack_fast_ns 0.1761. | 1,711 s, 1,090 s |

flow/config.mk holds the settings of attempt 3, with which the bench ran in CI. Attempts 4 and 5 were made after that CI run had started and have not landed. Attempt 4 shows a hazard of attempt 3's `-no_pin_access`: where antenna repair adds diodes, the second detailed route has no access points for them and stops on an assertion, and the bench then fails. Attempt 3 ran to its end, so its antenna repair cannot have added any.

The violations that hold the router up were listed by a detailed route of attempt 3's global route database, stopped after its second iteration (`detailed_route -no_pin_access -droute_end_iter 1 -output_drc`, 644 s of user CPU, 352 s of wall time). Of its 779 markers, 571 were met1 shorts (556 between two signal nets and 15 against the power grid), 158 were met1 spacing, 47 were on met2, 2 on met4 and 1 was a met1 minimum hole. None involved a cell obstruction. The shorts sit in pin-dense spots, with three to five markers for each crossing, so they are local met1 congestion around the access vias of neighbouring cells. That led to the padding of attempt 4.

The stages of attempt 5 are listed below.

| Stage | User CPU (s) | Wall (s) |
|---|---|---|
| Synthesis | 29 | 28 |
| Floorplan | 13 | 12 |
| Placement | 47 | 37 |
| Clock tree | 21 | 19 |
| Global route, with pin access and incremental repair | 251 | 138 |
| Detailed route, antenna repair and second detailed route | 1,243 | 706 |
| Fill and final report | 38 | 41 |
| Checks and STA | 43 | 50 |

The bench now takes 29 CPU minutes against 39 (on 8 cores), and 18 minutes of wall time against 20 on 2 cores. It does not meet the aim of 10 CPU minutes or the run limit of 15 minutes of wall time. Pin access runs three times (global route, detailed route, and the detailed route after antenna repair), at about 3 CPU minutes each, and the first four routing iterations cost 3 to 4 CPU minutes each.

The next steps not yet tried are to repair antennas with a margin in the global route stage, so that the second detailed route is not needed (about 5 CPU minutes), and to try two sites of padding. Settings that change what the rows judge were not used. SKIP_INCREMENTAL_REPAIR would leave out the hold repair on global route parasitics that slack_fast_ns rests on, and it saves under a minute because most of that stage is pin access. SKIP_ANTENNA_REPAIR_POST_DRT would leave the antenna violations that check_antennas counts.

## 3. RTL changes that would cut cells

These are proposed and not made. Neither changes any cycle of column_ctrl.

- row_time (16 words of 16 bits) is reset, but a word is only read while its row is pending, and pending is set in the same cycle as the word is written. Without the reset the 256 flops can be plain enable flops (edfxtp_1) in place of dfrtp_1 and a feedback gate, which saves about 256 cells, about 6% of the total, and 256 loads on the reset tree.
- The oldest pending row is found by a chain of 15 compare-and-select stages on 16-bit times, about 60 cells a stage. An age matrix (one bit per pair of rows, 120 flops) with a flag for the two timer values that share a stamp of zero would give the same choice, including the lowest index among equal stamps. It is estimated at about 300 cells fewer, from these counts and not from a synthesis.

## 4. The NS Metal marker on li1

drt::check_drc on the final database of the earlier stock settings run reported one marker of type NS Metal (non-sufficient metal overlap) on li1, at (170.855, 93.350) to (170.975, 93.415), on net _1084_ at the Y pin of _3603_ (nor2b_1, placed at (168.820, 92.480) in orientation FS).

The marker is made of two shapes of the same net.

- The Y pin of nor2b_1 is an L on li1. Its lower bar runs from x 170.475 to 171.035 up to y 93.350, and its leg, 0.18 um wide, runs from x 170.855 to 171.035 above it.
- The router's access via L1M1_PR_MR sits at (170.890, 93.330) on a li1 and a met1 track. Its li1 pad, 0.17 um square, reaches from x 170.805 to 170.975 and from y 93.245 to 93.415.

The pad sits on the lower bar and overlaps the leg by 0.12 by 0.065 um, which is the marker's box. Its corner stands 0.05 by 0.065 um outside the pin, in the inside corner of the L. The checker reports two touching shapes of one net whose overlap has a diagonal below the li1 minimum width of 0.17 um. A wider shape of the same net that covers the overlap should waive such a marker, and here the bar and the leg do cover it. It was not traced why the waiver missed this case.

The evidence is that the marker is an artefact of the checker and not a violation.

- The merged li1 around the pin, read from 6_final.gds with KLayout, is one polygon with a step of 0.05 by 0.065 um. Width, space and notch checks at 0.17 um found nothing in a window of 2.2 by 3.0 um around it. The platform's KLayout deck found no marker on the whole GDS. The li1 rules of SKY130 have no minimum step.
- drt::check_drc with -box around the cell reproduces the marker from the database, and from a DEF of it. With only the via moved 0.06 um to the right, which puts the pad inside the leg, the marker is gone.
- Five Y pins of nor2b_1 in that run had their access via at exactly this point of the cell, three of them in orientation FS like _3603_. Only _3603_ was marked. The detailed router's own count ended at 0.

No setting was looked for, because the geometry is legal. In attempts 3 and 5 the check found no marker, and in each one nor2b_1 still has its access via at this point. The marker is gone because placement and routing changed, not because of a fix. The count was left as it is, so a marker of this kind would be counted again.
