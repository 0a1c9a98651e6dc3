Design review findings
======================

The design review of the plan ("Design review of the architecture") has
eleven findings, R1 to R11. For each one we keep here the case that fails, its
severity, the fix now in the plan and the test or run that shows the fix.
Where that test or run is not built yet, the row names the step of the plan
("slate-sampler architecture", section Order of work) whose issue builds it.
The figures quoted from ``make accuracy`` are those of the sizes in
``data/sizing.toml``, which ``slate size`` chose (step 3 of the plan).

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
     - The hold steps of the equations test start at that instant
       (``benches/decks.py``). The ``acquisition`` row and its bench test are
       open, issue of the plan's step 5.
   * - R4
     - The default gmin of ngspice makes ``cap_cmim`` hold nodes drift by
       about 0.3 mV over 16 us.
     - misses ``droop``
     - ``gmin=1e-15`` in every simulation.
     - The option is set in ``[spice] options`` of the sign-off configuration,
       in every deck of ``slate devices`` and of ``benches/``. The droop
       comparison at ff_hot in ``make accuracy`` lands within 1% of the
       equation (``data/accuracy.toml``), which a drift of 0.3 mV would not.
       The ``droop`` row is open, issue of the plan's step 5.
   * - R5
     - The pedestal equation lacks the overlap feedthrough after turn-off.
     - fails the factor-of-2 comparison
     - The overlap term is added, and the comparison is made at 1.25 V and
       1.65 V.
     - ``tests/python/test_equations.py``. In ``make accuracy`` the stage-1
       hold step lands at ratios 0.99 (1.25 V) and 1.15 (1.65 V) of the
       equation at tt.
   * - R6
     - The pedestal was taken per stage while the output carries both steps.
     - misses ``pedestal`` after sizing
     - ``pedestal_mv`` sums both stages' differential steps for each sample,
       and the sizer budgets the sum.
     - The sizer's pedestal rule sums, for each end of the span, the stage-1
       differential step and the simulated stage-2 one, each after its margin
       (``doc/sizer.rst``, tested in ``src/sizer.rs``). ``make sizing-check``
       measures the summed step on channels 0 and 7 at every corner. The
       ``pedestal`` row is open, issue of the plan's step 5, and the
       ``pedestal_mismatch`` row, step 6. Review V1 below refines the
       definition.
   * - R7
     - The equation reads the stage-2 hold step 1.6 times low, so a tight
       margin undersizes C2.
     - misses ``pedestal`` at ff_cold
     - Stage 2 is a lone PMOS switch, and every sizer margin is at least the
       measured ngspice-to-equation ratio.
     - ``tests/python/test_equations.py`` compares the lone PMOS at ff_cold.
       With the overlap measured by ``slate devices`` the equation now reads
       high, at ratios 0.96, 0.84 and 0.69 for inputs of 2.0, 2.4 and 2.8 V
       (``make accuracy``). ``slate size`` refuses a margin below the
       ``least_margin`` of its figures in ``data/accuracy.toml``, tested in
       ``src/sizer.rs``.
   * - R8
     - Droop cannot be compared with its equation at the typical corner.
     - fails the droop comparison
     - The droop comparison runs at ff and 85 C.
     - ``tests/python/test_equations.py``, at ff_hot with the hold node at
       1.25 V and the input at 2.05 V and the reverse. The ``.op`` leakage
       lands at ratios 1.00 and 0.89 of the equation and the ``.tran`` droop at
       1.02 and 1.11 (``make accuracy``).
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
     - ``slate size`` prints the noise at each corner and the least current
       of a feasible candidate that would meet the row there
       (``doc/sizing.rst``). No candidate of the grid meets it at any corner.
       The ``noise`` row is open, issue of the plan's step 5.
   * - R11
     - The first issue bundled far more than three hours of work.
     - wastes effort
     - The first issue is the stage-1 cell through DRC, LVS and extraction in
       CI, with the crate, kit module, lock and pending list only.
     - This issue's scope. Equations, sizer and benches are left to their own
       issues and stand as open rows in the pending list.

Second reading of the plan
--------------------------

A second reading of the plan against the specification raised three cases.
Each was run on the smallest circuit that shows it (``make cases``, which runs
``benches/cases.py``, at the plan's starting sizes in
``data/starting_sizing.toml``). All three held. The benches they concern are
not built yet, so each bench rule stands in ``doc/benches.rst`` and each case
is a row of ``signoff/pending``. The sizer's rule for S1 is in
``doc/sizer.rst``. ``tests/python/test_cases.py`` keeps the runs.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - ID
     - Case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The transfer bench stepped stage 2 up by at most 711 mV, while a
       channel can rise 0.8 V between codewords. With a follower at 350 nA
       nominal and 160 fF in all at tt, the 711 mV rise is left 11.5 mV short
       at the end of ``sel[7]`` and the 0.8 V rise 36.8 mV short. At the
       starting sizes the 0.8 V rise is left 0.022 mV short at tt and
       0.163 mV at ss_hot, with 10 fF of wiring.
     - a slow follower passes ``inl``
     - Stage 2 is preset to -400 mV and the frames run interior, -400 mV,
       +400 mV. The sizer requires the 0.8 V rise to settle.
     - ``make cases``, which runs at the starting sizes. The sizer's
       full-span rise rule (``doc/sizer.rst``) binds at ss_hot at the chosen
       sizes, and ``make sizing-check`` measures the residue of the 0.8 V
       rise there. The transfer bench is open, issue of the plan's step 5.
   * - S2
     - The droop bench froze stage 1, so the 0.8 V moves of ``f1s[k]`` that
       follow every transfer never happened beside a held ``outs[k]``. At tt
       a held stage-2 node moved 0.1 uV with no coupling, 508 uV with
       0.09 fF and 1128 uV with 0.2 fF, as the capacitive divider predicts.
     - a coupled layout passes ``droop``
     - A second droop run loads opposite-end samples on ``sel[0]`` to
       ``sel[6]`` while ``sel[7]`` stays low.
     - ``make cases``. Open, issue of the plan's step 5.
   * - S3
     - INL was read while stage 2 was still tracking, so the curvature of the
       stage-2 hold step never reached it. The stage-2 hold step bows by
       +0.114 mV at tt and +0.166 mV at ff_cold over inputs of 2.0, 2.4 and
       2.8 V. A compensated switch could bow far more while its pedestal
       stays inside the row.
     - a bowed hold step passes ``inl``
     - ``inl_mv`` and ``inl_mismatch`` are read from the held outputs, 20 ns
       after ``sel[7]`` has fallen.
     - ``make cases``. Open, issue of the plan's step 5.

Review of the bench changes
---------------------------

The changes for S1 to S3 alter the plan's benches, so a design review of
them came before anything was built. It worked from the specification, the
plan and the two pages of changes alone, with schematic-level decks that are
not kept in the repository. The rows below state its findings and how the
pages now answer them. Numbers taken from the review say so.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - ID
     - Finding
     - Severity
     - Fix
     - Test or run
   * - V1
     - Channel 7's two stages open on one edge, so only about 9% of its
       stage-1 step reaches ``outs[7]``, yet the plan's pedestal figure adds
       all of it. The review saw 3.42 mV reported against 2.08 mV held at
       ff_cold.
     - ``pedestal`` fails wrongly near 3 mV
     - ``pedestal_mv`` is the held ``outs - outr`` less ``f1s - f1r`` at the
       sample's read instant, for every channel.
     - Open, issue of the plan's step 5, with a four-cell test in which
       channels 0 and 7 agree within 10 uV.
   * - V2
     - The sizer's settling rule is worst at ss_hot, where the follower's gm
       is lowest, and the node carries more than C2 and the load. The review
       saw 403 ns at ss_hot for the starting sizes. ``make cases`` leaves
       0.163 mV at the read instant there, close to the 0.2 mV bound.
     - ``supply_current`` at risk after sizing
     - The rule takes the whole node at the corner's MIM, ss_hot included,
       and its margin from ``data/accuracy.toml``.
     - The follower comparison includes ss_hot (``make accuracy``, settling
       ratio 1.05). The sizer's rise rule takes the whole node at each
       corner's MIM with ``margin.follower_settle``, and the report names
       ss_hot as its worst corner (``doc/sizing.rst``).
   * - V3
     - A transfer that has not settled reaches only the INL row, at about
       half weight. The review passed a 7 mV shortfall through every binding
       row.
     - a slow transfer passes ``inl``
     - The transfer bench prints ``transfer_settle_mv``, held to 0.2 mV by
       the project.
     - Open, issue of the plan's step 5.
   * - V4
     - An end-minus-start droop figure misses a disturbance that returns
       within the window, and alternating channel ends cancel each other.
     - ``droop`` passes wrongly
     - The figure is the largest excursion over the window, the second run
       has one load frame at one end, and it measures only stage 2.
     - Open, issue of the plan's step 5.
   * - V5
     - Without coupling capacitors in the extraction the second droop run is
       a copy of the first. ``make cases`` moves a held node by 0.1 uV through
       the off switch alone.
     - ``droop`` passes wrongly
     - The extraction keeps coupling capacitors, the bench prints the
       leakage and feedthrough parts, and a planted fault runs an ``f1s``
       wire beside ``outs``.
     - Open, issue of the plan's step 5 (bench and planted fault).
   * - V6
     - "At least 20 ns" lets a late INL read pick up the next frame's loads.
     - small, on ``inl``
     - Held values are read exactly 20 ns after ``sel[7]`` has fallen.
     - Open, issue of the plan's step 5.
   * - V7
     - Channel 7 at the highest interior level shows its bow least, and a
       fixed preset is off by about 0.12 V across corners.
     - small, on ``inl``
     - Channel 7 takes a level near mid-span, and the preset comes from an
       operating point at each corner.
     - Open, issue of the plan's step 5.
   * - V8
     - The second droop run and coupling capacitors add CI time.
     - could time out CI
     - A whole run on such an extraction is timed on two cores before the
       bench set lands.
     - Open, issue of the plan's step 5 (finding R9).

Review of the stage-2 dummy and the reference scale
---------------------------------------------------

A schematic check of the whole array at the starting sizes showed that the
stage-2 switch, driven by the real stage-1 follower, steps C2 far more than
the same switch fed from an ideal source. The plan answered it with a
compensation dummy on the stage-2 hold node, gated by ``xfer``, and with an
optional scale n on the reference followers. A design review of that change
raised four findings, D1 to D4 ("Design review of the architecture", section
Review of the stage-2 dummy and the reference scale). We restate them here
with what covers each one now. The comparison figures come from
``make accuracy`` (``benches/compare.py`` with ``benches/stage2.py``), written
to ``data/accuracy.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - ID
     - Finding
     - Severity
     - Fix
     - Test or run
   * - D1
     - The tripled master mirror triples the sixteen follower currents but
       not the 200 nA reference, so it fails the 12 uA row only while the
       followers draw more than about 3.9 uA before the fault. A frugal
       sizing with a small C2 and n = 4 would draw about 11.8 uA with the
       fault and pass.
     - ``mirror_tripled`` fault missed
     - The sizer prints the supply current with the mirror ratio tripled
       beside its choice, and n is bounded on its own grounds (D4). The
       design is not weakened for the fault's sake. Where the fault is not
       caught, it stays a listed miss.
     - ``slate size`` prints the supply current with the mirror ratio
       tripled. At the chosen sizes it is 18.2 uA against 12 uA, so the fault
       would be caught (``doc/sizing.rst``). The ``mirror_tripled`` fault is
       open, issue of the plan's step 5.
   * - D2
     - With the dummy the net stage-2 step is a small difference of two
       large charges. A ratio of simulated to predicted net step can be of
       any size or sign, and a 50% split misjudges the dummy.
     - sizer margins meaningless
     - The switch's injection and the dummy's absorption are compared as
       separate terms, each with its own ratio, and a negative ratio fails.
       Their split fractions are measured on the follower-driven bench at tt
       for each n (``make split``). The remaining differential step is kept
       in millivolts at every corner and n.
     - ``make accuracy``: all 64 compared terms land within a factor of 1.5,
       the worst at 0.870 (injection at 1.25 V, ss_hot). The worst
       differential step with the dummy is 0.42 mV at n = 1, 1.07 mV at
       n = 2 and 1.58 mV at n = 4, and 2.58 mV without the dummy at n = 1.
       The sizer budgets these steps in millivolts with
       ``margin.stage2_step`` (``doc/sizer.rst``), tested in
       ``src/sizer.rs``.
   * - D3
     - Through ``xfer``, ``sel[7]`` now reaches the sixteen dummy gates. A
       connectivity rule loosened for that would miss an end cell that ties
       ``xfer`` to ``selb[7]``, which turns the dummy on in track and off in
       hold and adds about 8 mV to C2.
     - ``lvs`` passes wrongly
     - The select connectivity is left to LVS of the whole array against the
       independent netlister, and a planted fault swaps the two ties of the
       end cell.
     - Open, issue of the plan's step 4 (array LVS) and step 5
       (``selects_swapped`` fault).
   * - D4
     - A reference follower at 1/n of the current slews n times slower from
       power-up, and no bench started from discharged hold nodes. An
       application bench started that way would lose its first words.
     - lost codewords after start-up
     - ``slate equations`` gives the frames until every output is within
       1 mV of its settled value at each n. The sizer caps n by a start-up
       limit in its settings, the array gets a ``startup`` bench at tt and
       ss_cold, and the transfer and application benches state their initial
       state.
     - ``make accuracy`` simulates channels 0 and 7 from discharged hold
       nodes at tt at n = 4: 5 frames, against 6 from the equations (held to
       one frame). ``slate size`` caps n by ``startup.frame_limit``, and at
       the chosen n = 2 the outputs settle in at most 4 frames
       (``doc/sizing.rst``). The array bench and the initial states are open,
       issues of the plan's steps 5 and 6.

The issue that brought in these measurements expected a 50% split to predict
over-compensation by a full-size dummy and the simulation to show the
opposite. On our bench both over-compensate. At tt at n = 1 the 50% split
gives a differential step with the dummy of +1.82 mV at -400 mV and
-1.86 mV at +400 mV, the measured fractions give +0.75 and -0.76 mV, and the
simulation gives +0.29 and -0.31 mV (``make accuracy``). The measured
fractions are 0.70 of the switch's channel charge at n = 1, rising to 0.83
at n = 4, and 0.86 of the dummy's gate charge at every n (``make split``).
Even with them the equation reads the residual between two and three times
high, which is why the budget is taken from simulation.
