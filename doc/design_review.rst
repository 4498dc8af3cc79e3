Design review
=============

Three reviewers read the requirements, the architecture and the locked limits before any part was
built, each looking for one kind of failure: ordinary operation, limits and mode changes, and budgets.
They worked each case on paper and ran nothing. The table keeps every fault they showed, with its
failing case, its severity, the fix now in the design, and the test or run that covers it. Where the
covering part does not exist yet, the row names the entry in ``signoff/pending`` that holds it open.

Work that later changes the architecture gets one more reader, whose findings are recorded here the same
way.

Findings before the first release
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Operands released when DONE rises. At tt, MD=9 with MR=0101 gives DONE. If MR then becomes
       1111 with START still high, CE(1) rises, DONE falls with START high and rises again with
       P=135.
     - High
     - MD and MR are held until DONE falls, and the glue releases them only then.
     - The glue testbench's operand-hold check and the datasheet t_su and t_hold figures. Open until
       the glue block exists (``unbuilt:part:glue_block``, ``unbuilt:view:datasheets``).
   * - 2
     - P is not valid while DONE is high. With MD=9 and MR=15, P0 falls three gate delays after
       START falls, while DONE waits for the whole precharge, so 51 of 52 pairs would fail.
     - High
     - P is valid from the DONE rise until t_hold after START falls. The products row judges P while
       DONE and START are both high, and the glue latches P on the DONE rise.
     - Spec row products and the t_hold figure at ss. Open until elv_mul4 exists
       (``elvimo:spec:products``).
   * - 3
     - Timing ratios undefined or negative. A bypass row below an adding row has settled before its
       TI rises, row 0's carry never moves, and MD=0 moves no CRA carry.
     - High
     - Every invariant is a margin (T - t)/T of at least 0.1, with t zero or negative when nothing
       moves.
     - Spec rows tc, ts, tb, cra, precharge and row_tc, and unit tests of their post-processor with a
       no-event and a negative-settling case. Open until the row and mul4 benches exist.
   * - 4
     - The sum block discharges during precharge. With MD=3 and MR=3, row 1's weight-1 cell has
       SI=1, CI=0, A=1. When CE falls first, the carry node returns to VDD while SE is high and a
       false 1 enters row 2.
     - High
     - The carry block's foot and precharge run on CE or SE (two parallel nMOS feet, two series
       precharge pMOS in elv_bkfa), so the sum block precharges first.
     - Spec row bkfa: the bkfa bench lowers SE first in one evaluation and CE first, as the timer
       does, in the next, and watches SO through precharge, at tt, ss and sf_cold. Its
       post-processor refuses a waveform whose adding slot lacks either order. The fault "the Co
       feed into the sum block cut" fails it. The energy figures follow with the row bench.
   * - 5
     - Flipped rows short straight vectors. With SI and SO on one Metal3 track, the MX row puts SI
       low and SO high, so the strap from row 0's SO to row 1's SI crosses row 1's SO.
     - High
     - SI, SO, CI and CO each have their own Metal3 track, SO beside SI and CO beside CI, and the
       tiler jogs at each row boundary (doc/template.md).
     - LVS of elv_mul4 and elv_mul8. Open until the tiler exists (``unbuilt:array:elv_mul4``).
   * - 6
     - DONE falls before the CRA has precharged. The SE fall reaches DONE in about two gate delays,
       while a minimum pMOS needs about 2.3 RC.
     - Medium
     - DONE's falling edge is delayed by at least 1.1 times the CRA sum precharge time, with two
       elv_dly in series.
     - Spec row precharge. Open until elv_mul4 exists (``elvimo:spec:precharge``).
   * - 7
     - A layout fault hides the nets the row bench probes, because signoff probes only nets labelled
       in the top cell under a planted layout fault.
     - Medium
     - The tiler labels every net a bench probes in the array's top cell.
     - The faults check on the shortened elv_dly. Open until elv_row4 exists
       (``unbuilt:fault:dly_short``).
   * - 8
     - Add-row and bypass-row energy cannot be fitted from mul8, because every 8x8 pair has eight
       rows and the two counts are collinear.
     - Medium
     - The row8 bench measures both on elv_row8, and mul8 reports the fitted slope as a second
       measurement of their difference.
     - Spec rows row8_add_energy, row8_bypass_energy and add_minus_bypass in the mul8
       configuration. Open until elv_row8 exists (``unbuilt:array:elv_row8``).
   * - 9
     - The model bench cannot read measured delays, because each signoff bench runs in its own
       emptied folder.
     - Low
     - The slowest-operand search reads a file in tests/cases written by the last mul8 run, which
       names that run.
     - Spec row slowest_pair. Open until the mul8 run exists (``elvimo:spec:slowest_pair``).
   * - 10
     - The mul4 bench would run past signoff's 30-minute limit (about 40 minutes at ss in one deck).
     - High
     - mul4 is a command bench that splits the pairs over parallel decks, runs the kit's multiplier
       and the hold in decks of their own, and sets ``minutes`` from a measured run.
     - The mul4 bench's measured time in doc/ci_budget.md. Open until the bench exists.
   * - 11
     - CI would exceed 60 minutes on 2 cores. The plan's own budgets add up to 195 to 315
       core-minutes against 120.
     - High
     - A core-minute ledger in doc/ci_budget.md with a measured line per item, characterisation at
       2 core-minutes a cell and corner, CI timed on 8 cores and under ``taskset -c 0,1``, and
       whatever does not fit listed as an open row.
     - doc/ci_budget.md, with the CI times measured on a clean clone. The characteriser's first
       measured run is there too. Every table point of a cell and corner runs in one ngspice process,
       and the longest, elv_bkfa, took 86 to 90 s of processor time a corner against the budget of
       120 s (``make lib`` on 5ae93a5).
   * - 12
     - The mul8 bench would take 3.5 hours a corner in one deck.
     - Medium
     - The same split as mul4, a budget of 4 core-hours a corner, and ``minutes`` set.
     - The mul8 target's measured time. Open until elv_mul8 exists (``unbuilt:array:elv_mul8``).
   * - 13
     - The parallelogram is larger than the kit's multiplier (about 1,960 um2 against 675 um2 for
       4x4 at a 22-site pitch).
     - Medium
     - The fold-when-larger rule is dropped, the area is recorded against the kit's, the fold is
       later work with its own review, and the bit pitch comes from a transistor-level floorplan of
       elv_bkfa.
     - doc/template.md (floorplan and pitch) and signoff's elv_bkfa.area_um2. The floorplan needed
       32 sites (15.36 um), and 33 once the keepers grew (finding 19), so the parallelogram grows to
       about 33/22 of the estimate in finding 13. The array areas are open until the tiler exists.

Second reading, after the first cell
------------------------------------

A second reading of the architecture and the locked limits found findings 14 to 18. The same cases
came again as a list of four (a missing P to DONE margin, C-elements without reset, the START delay
unchecked after routing, and product latches that reopen), which are findings 14 to 17. Finding 19
came from simulating the extracted elv_bkfa at the new sf_cold corner.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - No margin between P settling and the DONE rise. With SE to DONE at 300 ps and the last P bit
       at 299 ps every row passes, yet a P latch in the glue block, loaded beyond the bench, closes
       on a wrong bit.
     - High
     - A locked row p_done in both specifications, (T - t)/T of at least 0.1 from the CRA's SE rise
       to DONE against the last P bit, with P at the datasheet's largest load and DONE at its least.
     - Spec row p_done. Open until the mul4 and mul8 benches exist (``elvimo:spec:p_done``,
       ``unbuilt:mul8:p_done``).
   * - 15
     - C-elements without reset. In the two-stage micropipeline a wake-up with Q1 = 0 and Q2 = 1
       hands the receiver a request that nobody sent, and Q1 = 1 with Q2 = 0 ends the same way.
     - High
     - elv_c2r, a C-element with an active-low reset to Q = 0, and a reset port on every glue block
       that reaches each C-element holding state at idle. The testbench starts from every power-up
       state.
     - elv_c2r is built, and elv_pipe2, the first routed block, has a RESETN port on both of its
       controllers. tests/test_glue.py runs 20 seeded tokens from each of the 8 power-up states of its
       three C-elements, on the RTL and on the routed netlist, and keeps a case without reset that must
       fail. The full glue block stays open (``unbuilt:part:glue_block``).
   * - 16
     - The matched START delay is not checked after routing. A detour of 150 ps on MR(0) puts
       START inside t_su while DRC, LVS and the cell-delay testbench pass.
     - High
     - OpenSTA on the routed parasitics at every corner checks START against the latest operand
       bit (t_su plus 10%) and DONE against the latest P bit at the latches (setup plus 10%), from
       constraints in the SDC.
     - The glue block's routed timing run. Open until the glue block exists
       (``unbuilt:part:glue_routed_timing``).
   * - 17
     - The product latches can reopen while the client reads. With the latches gated by not DONE
       and START lowered right after the acknowledge, a client that holds its request for 20 ns
       reads 0.
     - Medium
     - P is valid at a client from its acknowledge rise until its request falls, and the latches and
       the grant are held until then. The testbench has a slow client.
     - The glue testbench. Open until the glue block exists (``unbuilt:part:glue_slow_client``).
   * - 18
     - A model bench that reads no netlist. signoff voids a command bench that never reads the
       extracted netlist, so the CRA widths and the 65,536 model products could never pass.
     - Medium
     - The model bench simulates the extracted elv_bkfa at each corner over all 32 input states,
       writes the slice table, and runs ``elv_model width`` and ``check`` with it. The
       slowest-operand figure moves to the mul4 and mul8 benches, on delays of the same run.
     - Spec rows cra_width_4x4, cra_width_8x8 and model_products at tt, ss and sf_cold, and the
       model's table tests in ctest. slowest_pair stays open (``unbuilt:spec:slowest_pair``).
   * - 19
     - The sum keeper wins at sf_cold. With SI = CI = A = 1 the sum node discharges through four
       series nMOS against two series keeper pMOS of 0.15/0.13. At mos_sf, 1.08 V, -40 C the stack
       carries 0.90 times the keeper current at the sum inverter's trip point, the node stalls near
       0.70 V and the sum never rises. The carry node has 1.19.
     - High
     - The inner keeper pMOS of both nodes (MPKS2, MPKC2) is drawn 0.45 um long, and the bit pitch
       grows to 33 sites to hold it. At sf_cold the stack then carries 2.02 times the keeper current
       on the sum node and 2.66 times on the carry node (doc/bkfa_hand_calc.md, with the hand
       calculation beside it).
     - Spec row bkfa at tt, ss and sf_cold (0 wrong vectors in the signoff run of commit 134eab9),
       and ``make study``, which runs ``study/keeper.py`` on the extracted slice.

Reading of the review repairs
-----------------------------

The keepers of finding 19 grew the bit pitch from 32 to 33 sites, so one reader who had no part in
the repairs went through them. The reader simulated the cases that a weaker keeper could lose and
found no fault there. We then committed those runs as ``study/hold.py``, which ``make study`` runs
(figures in doc/bkfa_hand_calc.md). With SE held high for 1 us, no held node fell below 98.4% of VDD
at any corner. With every internal stack node started at VSS, charge sharing took xs down to 83.3%
of VDD at tt, 84.0% at ss and 87.0% at sf_cold, far above the inverter trip points (50%, 51% and
54% of VDD). The findings below were all of low severity.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - The row timer lowers CE first, because SE follows CE through a rising-edge delay. The deck,
       finding 4 and the hand calculation called the SE-first evaluation the timer's order, and
       the slice table was read from it.
     - Low
     - The wording is turned round, and the slice table and the precharge figure are read from
       the evaluation that lowers CE first. The bench still runs both orders.
     - tests/test_slice_table.py (the out-of-order evaluation is not sampled) and
       ``make study``.
   * - 21
     - The product check resolved every weight with a full ripple adder, so a slice that put a
       carry at C(0), C(1) or the top weight would still give right products, though the array
       wires P0 and P1 from S and takes the top bit from the CRA's carry out.
     - Low
     - ``resolve`` forms P as the array does, so such a carry gives wrong products.
     - model.array (``test_resolve_wires_the_array``) in ctest.
   * - 22
     - The model bench built elv_model only when the binary was missing, so a signoff run after
       an edit of the model, without make, used the old binary.
     - Low
     - The bench builds again when a model source is newer than the binary.
     - model.bench in ctest (a stale binary must fail the bench).
   * - 23
     - The hand calculation called the keeper's slowdown of the precharge about 5% (it is 5.3% at
       ss and 6.6% at tt) and named a signoff run where ``make study`` uses ``signoff sim``.
     - Low
     - Both corrected, with the run of the first keeper named.
     - doc/bkfa_hand_calc.md and ``make study``.
   * - 24
     - The README said signoff exits 0 only for PASS and OPEN, but PARTIAL exits 0 too.
     - Low
     - The README says so. The Makefile never passes ``--only`` or ``--early``, so make still
       takes the exit status as the verdict.
     - README.
   * - 25
     - doc/ci_budget.md still gave two corners and the old test counts.
     - Low
     - Timed again on clean clones with the three corners.
     - doc/ci_budget.md.

Reading of the second elv_bkfa layout
-------------------------------------

The second layout of elv_bkfa changed the template that every later slice and the tiler are drawn to
(the bit pitch, the Metal2 tracks, a Metal2 track over the VDD rail and the Metal3 pins), and it came
with the slice energy and bypass chain benches and the 8x8 estimate. One reader who had no part in that
work read the template, the generator, the benches, the estimate and doc/energy.md, and ran decks of
their own on the extracted slices of both layouts. The reader found every doc figure of the second
layout and the energy accounting along a chain sound, and showed the faults below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - The bypass chains raised SO and CO together, so the 3 fF between SI and CI inside each dormant
       slice carried no charge. The 8x8's only seven-row run is row 0 adding with rows 1 to 7 dormant
       (MD=0x80, MR=0x01), which carries SO alone, and the reader's deck gave 13.98 ns at ss against
       the bench's 10.19 ns.
     - High
     - The bench runs every chain with SO alone, CO alone and both, and keeps the worst.
     - The bypass bench at every corner and tests/test_bypass.py.
   * - 27
     - Tb sized for seven rows fails the locked ts and tb rows, which judge each row's own outputs.
       On a pass-gate ladder the adding row's outputs settle only when the rows below are charged. At
       ss, with Tc + Ts = 2.5 ns and Tb = 1.22 ns, MD=8 with MR=1 in the 4x4 gives a ts margin of
       -1.06, and MD=0x80 with MR=0x01 in the 8x8 gives -1.96. Meeting the rows with the ladder needs
       Ts of 4.94 ns and Tb of 3.45 ns at ss.
     - High
     - The decision is withdrawn. The 8x8 needs a restoring bypass, or a ladder cut into short runs,
       and its energy per pulse has to be measured against the latency it saves. That slice change
       is not built in this issue.
     - Open (``aim:bkfa:restoring_bypass``). Spec rows ts and tb of mul4 and mul8, with MD=8, MR=1
       and MD=0x80, MR=0x01 added to their pair lists.
   * - 28
     - The pass-gate ladder slows less from tt to ss than a delay set by a long nMOS (about 0.62 and
       0.48 times the ss figure at tt), so a Tb with 10% margin at ss can be short at tt and sf_cold.
     - High
     - elv_rowtmr sizes Tb at every signed corner against the measured ladder, or builds it from a
       replica of the pass path.
     - Open until elv_rowtmr exists (``unbuilt:cell:elv_rowtmr``), then spec tb at every corner.
   * - 29
     - The bypass bench wrote only node 0 and the last node of each chain, and its SO times include
       the deck's fixed 1 ns from CE to SE, so the per-row times that tb judges cannot be read.
     - Medium
     - Every node is written. The seven-row chain prints each node's settling, and SO also from the
       SE rise.
     - The bypass bench and tests/test_bypass.py.
   * - 30
     - The estimate left out M and MB. With the two tracks 0.48 um apart they couple 2.82 fF per
       slice and swing in opposite directions on every change of an MR bit, about 16 fJ per slice
       and 0.5 pJ per product for independent random operands.
     - High
     - The slice bench measures a toggle of M and MB, and the estimate takes the MR bit changes per
       product as an input.
     - The bkfa_energy bench, tests/test_bkfa_energy.py and tests/test_energy_estimate.py.
   * - 31
     - The estimate left out the A inputs, about 5.6 fJ per slice for each rising MD bit.
     - Medium
     - The slice bench measures a rise of A, and the estimate takes the rising MD bits per product as
       an input.
     - The bkfa_energy bench and tests/test_energy_estimate.py.
   * - 32
     - Nothing checked the Metal2 row tracks or the edge clearances, so a slice with Metal2 within
       0.10 um of its VDD edge would pass its own DRC and fail only in elv_mul4.
     - Medium
     - check_row_tracks checks M, MB, CE and SE and keeps every other piece of Metal2 0.105 from all
       four edges, KO and KI on the carry track excepted.
     - cells_template in ctest (one grid inside and at each limit).
   * - 33
     - The template reserved no routes for the tiler: the vectors that run down over the timers,
       VDD straps over the track above the VDD rail, and the place of the LSB slice's KI tie.
     - Low
     - doc/template.md lists the keep-outs. The place of the KI tie is settled with the tiler.
     - DRC and LVS of elv_mul4 (``unbuilt:array:elv_mul4``).
   * - 34
     - No check covers the falling edge of the static ladder before the next product, which at ss
       takes 5.8 ns over seven rows.
     - Low
     - None in the slice. The mul8 pair list gets MD=0x80, MR=0x01 followed by MD=0x80, MR=0x80
       straight after DONE falls.
     - Open (``unbuilt:mul8:products``).
   * - 35
     - CE couples 2.08 fF per slice onto MB, which holds off the nMOS pass devices of both muxes in
       an adding row. No bench sees it, because every bench drives MB from its own buffer.
     - Low
     - None in the slice. The row bench drives MB from the timer and watches SO on the CE rise.
     - Open (``elvimo:spec:row_tc``, the row bench).
   * - 36
     - doc/energy.md said the row and mul4 benches check Tb through tb and row_tc, and gave the
       input capacitance as 8 to 10 fF. doc/template.md put the track over the VDD rail 0.105 from
       the edge.
     - Low
     - Corrected (the input is about 8 fF, the track edge 0.11 from the cell edge).
     - doc/energy.md and doc/template.md.

Reading of the row cells and the first routed block
---------------------------------------------------

One reader who had no part in the row cells, the characteriser or elv_pipe2 went through them at
9d95f17, running ngspice on the extracted cells, Icarus on the routed netlist with SDF, and OpenSTA.
The reader found the statetables true to the transistors, every arc and leakage state present, the
reset release of elv_c2r clean with A and B agreeing, no crowbar current in elv_dly worth counting,
and the routed pipeline correct from every power-up state with a slow receiver. Findings 37 to 45 are
the reader's. Findings 46 and 47 came up while we built the block and the tests.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - elv_dly's rising delay depends on how long A was low. After a 1 ns low phase elv_dly_l4 rises
       in 1423 ps at ss against the 1604 ps of the Liberty, because node s has not recharged through
       MNL. In elv_pipe2 the input of elv_dly_l4 is low for as little as 1.48 ns at ss. The timers
       of the array will be built from elv_dly with 10% margins.
     - Medium
     - MP3, a pMOS from s to VDD with gate A, as the reader proposed. Both members grew by a site or
       two (8 and 15 sites), and elv_dly_l1's rested delay at tt from 254 to 277 ps.
     - tests/test_dly_history.py: after 0.5 ns and 1 ns low the rising delay is within 2% of the
       rested one, for both members at tt, ss and sf_cold.
   * - 38
     - The routed bundling margins were printed and never judged, and not at sf_cold.
     - Medium
     - glue/bundling.tcl exits non-zero when (T - t)/T is under 0.1 at a stage, a latch setup slack
       is negative or DOUT can change before ROUT falls, at tt, ss and sf_cold (with the kit's slow
       Liberty standing in for its cells at sf_cold). ``make test`` runs it as ``glue-check``.
     - tests/test_bundling.py, and ``make glue-check`` in CI.
   * - 39
     - The matched delays are not what keeps elv_pipe2 correct. With every elv_dly at 1 ps in the
       routed SDF the pipeline still passes, because each request also runs through the input delay
       and a controller. The stage 1 to 2 chain costs about 50 fJ a token.
     - Medium
     - The chains stay, so that each stage is bundled on its own as the issue asks. The planted short
       request is kept as a case the check does not catch.
     - tests/test_bundling.py (expected failure), ``miss:glue:pipe2_short_request``.
   * - 40
     - char/ took the last sample of the supply current as leakage. At 50 fF at ss the output was
       still charging, and elv_dly_l1's rise energy came out at -0.55 fJ against 3.27 fJ from a long
       run, elv_c2r's 18% low.
     - Low
     - The row cells settle 60 ns/pF longer, which gives 3.19 fJ and 6.47 fJ at those points. The
       way the standing current is taken is unchanged.
     - tests/test_char.py (the general case is an expected failure), ``miss:char:standing_current``.
   * - 41
     - The elv_c2 join of elv_pipe2 has no reset. Released 400 ps after power-up at ss, from the join
       at 1, RESETN gave a ROUT that nobody sent.
     - Low
     - glue/README.md states that RESETN stays low for 2 ns after power is good.
     - Open: no testbench case releases reset at that time (``miss:glue:reset_time``).
   * - 42
     - With A = B = 1, B falling 150 ps after RN rises leaves a 0.35 V runt on Q at tt. Neither the
       Liberty nor the Verilog carries a recovery or removal constraint for RN.
     - Low
     - Not made yet.
     - ``miss:cell:elv_c2r_recovery``.
   * - 43
     - The CI ledger was not updated, and ``make test`` characterised every cell a second time.
     - Low
     - The Liberty and the Verilog are file targets of the Makefile, and the cells' GDS and LEF are
       replaced only when they differ, so ``make test`` after ``make`` does not characterise again.
     - doc/ci_budget.md, with the measured clean-clone runs.
   * - 44
     - The stage 1 latch enable drives 9 loads against the kit's default fanout limit of 8, and the
       flow cannot repair it because every cell is dont_touch.
     - Low
     - None yet. The slew stays at 0.14 ns at ss.
     - ``miss:glue:enable_fanout``.
   * - 45
     - doc/row_cells.md gave elv_c2r 11 sites, and glue/README.md sized the matched delays on
       schematic figures.
     - Low
     - Corrected from the LEF and the Liberty.
     - doc/row_cells.md and glue/README.md.
   * - 46
     - The router found no access point on B of elv_c2 in some rows (DRT-0073), because the 0.16 um
       pin lanes left no room for a Via1 beside the next lane.
     - High
     - Every signal pin of the row cells is 0.21 um wide. The block routes on the platform's own
       tracks.
     - ``make glue`` and signoff's routed check.
   * - 47
     - Several tests compared femtojoule and femtofarad figures with ``pytest.approx`` and no absolute
       tolerance, whose default of 1e-12 made them pass whatever the value.
     - Low
     - Those comparisons give ``abs=0``.
     - tests/test_char.py, tests/test_bypass.py and tests/test_dly_hand.py.
   * - 48
     - The elv_dly note gave Y a small gate's slope, but its rise slows with the delay, and no note
       said Icarus applies our specify delays only with -gspecify.
     - Low
     - Corrected from the committed Liberty and glue/sim.py.
     - doc/row_cells.md, glue/README.md and README.md.
