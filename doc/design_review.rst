Design review findings
======================

The design review of the plan ("Design review of the architecture") has
eleven findings, R1 to R11. For each one we keep here the case that fails, its
severity, the fix now in the plan and the test or run that shows the fix.
Where that test or run is not built yet, the row names the step of the plan
("slate-sampler architecture", section Order of work) whose issue builds it.
This issue is step 1, the stage-1 cell ``sh_cell`` at its starting sizes
through DRC, LVS and extraction in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 25 12 30 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Local select rails joined by abutment merge ``sel[0:7]``, and stage 2
       is never connected.
     - blocks LVS
     - Each column's select pair runs vertically inside the column, clear of
       the side edges. An end cell ties ``xferb`` to ``selb[7]`` once.
     - Cell level: the floorplan tests on the built ``sh_cell`` require the
       ``sel`` and ``selb`` tracks to run from the bottom to the top edge at
       least 0.3 um from either side. Array level: open, issue of the plan's
       step 4 (tiler connectivity test and LVS of the array).
   * - R2
     - INL fitted across channels counts the follower offsets.
     - misses ``inl_mismatch``
     - Each channel gets both ends and one interior level, and its INL is
       taken from its own end-point line.
     - Open, issue of the plan's step 5 (``inl`` row and the unit test of the
       INL computation) and step 6 (``inl_mismatch`` row).
   * - R3
     - Acquisition read at the select's 50% point includes the hold step.
     - misses ``acquisition``
     - Every sample is read when its select starts to fall, 700 ns into the
       slot.
     - Open, issue of the plan's step 5 (``acquisition`` row and its bench
       test).
   * - R4
     - The default gmin of ngspice makes ``cap_cmim`` hold nodes drift by
       about 0.3 mV over 16 us.
     - misses ``droop``
     - ``gmin=1e-15`` in every simulation.
     - The option is set in ``[spice] options`` of the sign-off configuration
       and applies to every simulation that signoff runs. No simulation runs
       in this issue. The ``droop`` row is open, issue of the plan's step 5,
       and the droop comparison that would show the drift again is open, issue
       of the plan's step 2.
   * - R5
     - The pedestal equation lacks the overlap feedthrough after turn-off.
     - fails the factor-of-2 comparison
     - The overlap term is added, and the comparison is made at 1.25 V and
       1.65 V.
     - Open, issue of the plan's step 2 (equations test).
   * - R6
     - The pedestal was taken per stage while the output carries both steps.
     - misses ``pedestal`` after sizing
     - ``pedestal_mv`` sums both stages' differential steps for each sample,
       and the sizer budgets the sum.
     - Open, issue of the plan's step 3 (sizer budget), step 5 (``pedestal``
       row) and step 6 (``pedestal_mismatch`` row).
   * - R7
     - The equation reads the stage-2 hold step 1.6 times low, so a tight
       margin undersizes C2.
     - misses ``pedestal`` at ff_cold
     - Stage 2 is a lone PMOS switch, and every sizer margin is at least the
       measured ngspice-to-equation ratio.
     - Open, issue of the plan's step 2 (equations test at ff_cold), step 3
       (margins) and step 4 (the hold cell).
   * - R8
     - Droop cannot be compared with its equation at the typical corner.
     - fails the droop comparison
     - The droop comparison runs at ff and 85 C.
     - Open, issue of the plan's step 2 (equations test).
   * - R9
     - The CI time budget was never counted.
     - could time out CI
     - A fixed maximum step, three frames at most, and a whole run timed on
       two cores when the bench set lands.
     - Open, issue of the plan's step 5 (timed run). CI prints the seconds of
       each stage from this issue on.
   * - R10
     - The noise stretch row is out of reach, and a least-current sizer moves
       away from it.
     - degrades a stretch row
     - The sizer spends area where it costs no current and prints the least
       current that would meet the noise row at each corner.
     - Open, issue of the plan's step 3 (sizer report) and step 5 (``noise``
       row).
   * - R11
     - The first issue bundled far more than three hours of work.
     - wastes effort
     - The first issue is the stage-1 cell through DRC, LVS and extraction in
       CI, with the crate, kit module, lock and pending list only.
     - This issue's scope. Equations, sizer and benches are left to their own
       issues and stand as open rows in the pending list.
