Design review
=============

Three reviewers read the requirements, the architecture and the locked limits before any part was
built, each looking for one kind of failure: ordinary operation, limits and mode changes, and budgets.
They worked each case on paper and ran nothing. The table keeps every fault they showed, with its
failing case, its severity, the fix now in the design, and the test or run that covers it. Where the
covering part does not exist yet, the row names the entry in ``signoff/pending`` that holds it open.

Later work that changes the architecture is reviewed once more and recorded here the same way.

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
     - Spec row bkfa: the bkfa bench drives CE and SE in the timer's order, lowers SE first in one
       evaluation and CE first in the next, and watches SO through precharge, at tt and ss
       (0 wrong vectors at both corners in the signoff run of this release). The fault "the Co feed
       into the sum block cut" fails it in the same run. The energy figures follow with the row
       bench.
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
     - doc/ci_budget.md, with the CI times measured on a clean clone.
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
       32 sites (15.36 um), so the parallelogram grows to about 32/22 of the estimate in finding 13. The
       array areas are open until the tiler exists.
