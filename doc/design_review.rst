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
     - Cell level: the floorplan tests on the built cells require the
       ``sel`` and ``selb`` tracks to keep at least 0.3 um from either side
       and to meet end to end between rows, and ``tests/python/test_strap.py``
       checks the nets of every strap cell and the end cell. Array level: LVS
       of ``sampler_array`` against the netlister's array in ``signoff run``
       passes, and the faults ``strap_open_lvs`` and ``selects_swapped`` fail
       it.
   * - R2
     - INL fitted across channels counts the follower offsets.
     - misses ``inl_mismatch``
     - Each channel gets both ends and one interior level, and its INL is
       taken from its own end-point line.
     - The transfer bench takes each channel's INL from its own end points
       (``benches/array/transfer.py``), tested on a hand-made bow and on an ideal
       array in ``tests/python/test_transfer.py``. In the timed ``signoff run``
       of the droop issue, at the settings of the convergence study, ``inl``
       read 0.16 to 0.20 mV over the corners and ``inl_mismatch`` 0.17 to
       0.19 mV over 40 samples, against 4 mV.
   * - R3
     - Acquisition read at the select's 50% point includes the hold step.
     - misses ``acquisition``
     - Every sample is read when its select starts to fall, 700 ns into the
       slot.
     - The hold steps of the equations test start at that instant
       (``benches/design/decks.py``), and so does the acquisition bench's read
       (``benches/array/acquisition.py``, tested on an ideal array). The row read
       0.002 to 0.142 mV over the corners in the timed ``signoff run`` of the
       droop issue.
   * - R4
     - The default gmin of ngspice makes ``cap_cmim`` hold nodes drift by
       about 0.3 mV over 16 us.
     - misses ``droop``
     - ``gmin=1e-15`` in every simulation.
     - The option is set in ``[spice] options`` of the sign-off configuration,
       in every deck of ``slate devices`` and of ``benches/``. The droop
       comparison at ff_hot in ``make accuracy`` lands within 1% of the
       equation (``data/accuracy.toml``), which a drift of 0.3 mV would not.
       On the extracted array the first droop run moved no stage-2 node by
       more than 0.035 mV over its 16 us hold, at ff_hot (``signoff run`` of
       the droop issue).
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
       transfer bench reads both stages' steps as they reach the output, as
       review V1 below defines it: ``pedestal`` read 0.53 to 0.77 mV over the
       corners and ``pedestal_mismatch`` at most 1.13 mV over 40 samples in
       the timed ``signoff run`` of the droop issue.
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
     - CI prints the seconds of each stage. A whole ``signoff run`` with
       every bench but the application bench, at the settings of the
       convergence study, took 42 min 53 s on two cores
       (``taskset -c 0,1``), the spec check 31 min of it and the faults
       12 min. The application bench is not in it yet, so it is timed again
       when it lands (``unbuilt:run:timed_signoff``).
   * - R10
     - The noise stretch row is out of reach, and a least-current sizer moves
       away from it.
     - degrades a stretch row
     - The sizer spends area where it costs no current and prints the least
       current that would meet the noise row at each corner.
     - ``slate size`` prints the noise at each corner and the least current
       of a feasible candidate that would meet the row there
       (``doc/sizing.rst``). No candidate of the grid meets it at any corner.
       The noise bench of the plan's step 5 reads 301.3 to 406.1 uVrms on the
       extracted array in the ``signoff run`` of the noise issue. The noise study puts the row within reach at about
       10.2 uA and 4860 um2 a channel, above the area row
       (``miss:stretch:noise``).
   * - R11
     - The first issue bundled far more than three hours of work.
     - wastes effort
     - The first issue is the stage-1 cell through DRC, LVS and extraction in
       CI, with the crate, kit module, lock and pending list only.
     - This issue's scope. Equations, sizer and benches are left to their own
       issues and stand as open rows in the pending list.

Second reading of the plan
--------------------------

A second reading of the plan against the specification raised the first three
cases.
Each was run on the smallest circuit that shows it (``make cases``, which runs
``benches/design/cases.py``, at the plan's starting sizes in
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
       +400 mV. The sizer requires the rise to settle.
     - ``make cases``, which runs at the starting sizes. The sizer's
       full-span rise rule (``doc/sizer.rst``) binds at ss_hot at the chosen
       sizes, and ``make sizing-check`` measures the residue of the rise
       there. The transfer bench runs the frames in that order on the
       extracted array at every corner (``benches/array/transfer.py``).
   * - S2
     - The droop bench froze stage 1, so the 0.8 V moves of ``f1s[k]`` that
       follow every transfer never happened beside a held ``outs[k]``. At tt
       a held stage-2 node moved 0.1 uV with no coupling, 508 uV with
       0.09 fF and 1128 uV with 0.2 fF, as the capacitive divider predicts.
     - a coupled layout passes ``droop``
     - A second droop run loads opposite-end samples on ``sel[0]`` to
       ``sel[6]`` while ``sel[7]`` stays low.
     - ``make cases``, and the second run of the droop bench
       (``benches/array/droop.py``) on the extracted array at every corner.
       There ``outs[0]`` moved 0.37 mV at tt and 0.44 mV at ff_hot through
       0.050 fF from ``f1s[0]`` in the layout of the droop issue. With the
       hold cell's shields (F2) the worst stage-2 node moves 0.016 mV at tt
       and 0.057 mV at ff_hot (``signoff run`` of the hold-cell feedthrough
       issue).
   * - S3
     - INL was read while stage 2 was still tracking, so the curvature of the
       stage-2 hold step never reached it. The stage-2 hold step bows by
       +0.114 mV at tt and +0.166 mV at ff_cold over inputs of 2.0, 2.4 and
       2.8 V. A compensated switch could bow far more while its pedestal
       stays inside the row.
     - a bowed hold step passes ``inl``
     - ``inl_mv`` and ``inl_mismatch`` are read from the held outputs, 20 ns
       after ``sel[7]`` has fallen.
     - ``make cases``. The transfer bench reads ``inl_mv`` from the held
       outputs at that instant (``benches/array/transfer.py``, ``held_ns`` of
       ``benches/array/harness.py``), on the extracted array at every corner.
   * - S4
     - The acquisition bench read stage 1 alone, and the rise rule took
       0.8 V, though 1.5 V steps reach stage 2.
     - a slow stage 2 passes ``acquisition``
     - Both stages are read, and the rule takes 1.5 V.
     - ``signoff run``
   * - S5
     - The README named no source for ``vin``. Its resistance slows the
       settling of C1, which channel 7 passes to stage 2 in the same select.
     - a weak driver misses ``acquisition``
     - The README asks for a low-impedance source.
     - No bench.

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
     - The transfer bench reads it so. On the ideal array of
       ``tests/python/test_transfer.py`` channels 0 to 6 read the 5 mV of
       stage 1 and channel 7 the 10 mV of stage 2, each within 5 uV of the
       hand calculation. The row read 0.53 to 0.77 mV over the corners in the
       timed ``signoff run`` of the droop issue.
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
     - The project's row ``transfer_settle`` in ``signoff/sampler.toml``. It
       read 0.57 to 0.71 mV over the corners (timed ``signoff run`` of the
       droop issue), because ``f1s`` was read 5 ns after ``vin`` had stepped
       to the next frame, and that step reached the held ``h1s`` through the
       input rail's coupling (F4). ``f1s`` is now read 5 ns before ``vin``
       moves, and the row reads 0.152 to 0.176 mV (``signoff run`` of the
       cross-talk issue).
   * - V4
     - An end-minus-start droop figure misses a disturbance that returns
       within the window, and alternating channel ends cancel each other.
     - ``droop`` passes wrongly
     - The figure is the largest excursion over the window, the second run
       has one load frame at one end, and it measures only stage 2.
     - ``benches/array/droop.py`` takes each node's largest excursion over a
       window from 100 ns after its switch opens, and
       ``tests/python/test_droop.py`` checks that a pulse which returns
       before the window ends still counts. The second run loads +400 mV on
       ``sel[0]`` to ``sel[6]`` after a transfer at -400 mV and measures
       ``outs`` and ``outr`` only. ``droop`` read 0.424 to 0.526 mV over the
       corners (``signoff run`` of the droop issue), and is pending at
       ff_cold and ff_hot.
   * - V5
     - Without coupling capacitors in the extraction the second droop run is
       a copy of the first. ``make cases`` moves a held node by 0.1 uV through
       the off switch alone.
     - ``droop`` passes wrongly
     - The extraction keeps coupling capacitors, the bench prints the
       leakage and feedthrough parts, and a planted fault runs an ``f1s``
       wire beside ``outs``.
     - The bench prints ``leakage_mv`` and ``feedthrough_mv`` with their
       channels, and the nodes on its standard error. The fault
       ``feedthrough_wire`` (``tests/faults/feedthrough_wire.patch``) adds a
       Metal4 wire on ``f1s[3]`` beside the ``outs[3]`` lane. With the hold
       cell's shields it raises their coupling from 0.002 to 0.384 fF, with
       DRC and LVS of the array still clean in a copy of the project with
       the patch. The droop row fails at ff_cold and ff_hot without the
       fault, so signoff's ``faults`` check cannot judge the entry against
       ``spec:droop``, and it stays pending. A second entry holds the same
       patch to the project's row ``droop_feedthrough``, which it failed at
       2.63 to 3.09 mV over the corners (``signoff run`` of the hold-cell
       feedthrough issue), against 0.016 to 0.057 mV without it.
   * - V6
     - "At least 20 ns" lets a late INL read pick up the next frame's loads.
     - small, on ``inl``
     - Held values are read exactly 20 ns after ``sel[7]`` has fallen.
     - ``benches/array/harness.py`` (``held_ns``), tested in
       ``tests/python/test_array_bench.py``.
   * - V7
     - Channel 7 at the highest interior level shows its bow least, and a
       fixed preset is off by about 0.12 V across corners.
     - small, on ``inl``
     - Channel 7 takes a level near mid-span, and the preset comes from an
       operating point at each corner.
     - ``benches/array/transfer.py`` presets both stages from an operating point at
       the corner and fails when a preset did not take.
   * - V8
     - The second droop run and coupling capacitors add CI time.
     - could time out CI
     - A whole run on such an extraction is timed on two cores before the
       bench set lands.
     - The ``signoff run`` with the droop bench and both entries of its
       fault took 37 min 40 s on two cores, against the 45 minutes that the
       plan allows (finding R9).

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
``make accuracy`` (``benches/design/compare.py`` with ``benches/design/stage2.py``), written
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
       would be caught (``doc/sizing.rst``). signoff's ``faults`` check
       caught ``mirror_tripled`` at 13.8 to 15.9 uA over the corners (timed
       ``signoff run`` of the droop issue).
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
     - LVS of ``sampler_array`` passes, and ``tests/faults/selects_swapped.patch``
       swaps the end cell's ties in a copy, which signoff's ``faults`` check
       requires to fail that LVS.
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
       (``doc/sizing.rst``). The ``startup`` bench on the extracted array
       gave 3 frames at tt and at ss_cold, against the project's row of 8
       (timed ``signoff run`` of the bench issue and of the droop issue). The acquisition, transfer and supply benches
       state their initial state; the application bench's is open, step 6.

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

Review of the column floorplan
------------------------------

This review worked from the plan ("slate-sampler architecture", sections
Circuit, Layout, The tool, Benches and Planted faults), its design review, the
locked limits, the requirements of the leaf-cell step and the column floorplan
("Column floorplan", with its figures at the chosen sizes), as committed with
the input rail under ``vss``. ``slate`` was built from those sources in a
scratch folder. ``slate layout`` wrote the cells at the chosen sizes for 8, 16
and 32 channels, at n = 1 and n = 4 and at the plan's starting sizes, and it
was run over 185 other sizings, all but two of them points of the sizer's
grid. ``slate netlist`` wrote the arrays that the assemblies were compared
with. In scratch folders the cells were abutted in the floorplan's order with
KLayout, the top row mirrored. Two-column assemblies went through the kit's
KLayout DRC deck (every table but density). Eight- and sixteen-channel
assemblies were extracted with the kit's KLayout LVS deck and compared net for
net with the flattened netlister array by a small matching script, which is
not a full LVS. Coupling capacitances came from Magic with the kit's
technology file, on the hold cell alone, on flattened one-, two- and
three-column assemblies and on trial geometries. For the hold cell and the
input rail Magic gives the same figures as the floorplan's own coupling run.
Magic counts only the nearest shield, so its zero behind a shield shows the
direction of a fix and is not a figure to sign off. ngspice runs (kit models,
``gmin=1e-15``, one thread) used the netlisted hold cell and the extracted
one- and two-column netlists, with and without their wiring capacitors. The
signoff command and its extraction were not run. Steps worked out by the
capacitive divider say so, and every other step quoted was simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 25 23

   * - ID
     - Finding
     - Severity
     - Fix
     - Test or run
   * - F1
     - The stage-1 signal row now lies directly under the stage-2 signal row.
       The TopMetal1 plates of C1 and C2 face each other 2.47 um apart, and
       Magic gives 595 aF between ``h1s[k]`` and ``outs[k]``. Only 60 aF is
       left without C2's plate. In case S2 on the extracted column, channel 0
       reloaded 0.8 V higher while stage 2 held, and ``outs[0]`` moved by
       4.83 mV at tt and 5.22 mV at ff and -40 C with the bcs MIM. Without the
       wiring capacitors it moved 0.006 and 0.035 mV. The coupling also acts
       the other way. In a transfer that raised ``outs[0]`` by 0.8 V, the held
       ``h1s[0]`` was kicked by 1.69 mV at tt and 1.82 mV at ff and -40 C,
       against under 0.013 mV without the capacitors. That kick lands in
       ``pedestal_mv``. The plan's order would not cure it, because
       ``outs[k]`` would then kick ``h1r[k]``, and through it ``outr[k]``, in
       the same way. More space alone helps slowly. At 1, 2 and 4 um more the
       coupling is still 445, 357 and 211 aF.
     - fails ``droop`` tenfold, and eats ``pedestal``
     - Guard every edge where a stage-1 row meets a stage-2 row with a vss
       TopMetal1 strip, at least TM1.a (1.64 um) wide and kept TM1.b clear of
       the plates on both sides. It is drawn inside the stage-1 cell, so that
       each cell stays clean on its own. That costs about 2.5 um of column
       height. In a trial with the rows 2.5 um apart and such a strip between
       them, Magic reported no coupling left. The row order may then stay.
     - The second droop run of case S2, and a transfer of a 0.8 V change, on
       the extracted array. The held ``outs[k]`` and ``h1s[k]`` must move by
       no more than their budgets of F6.
   * - F2
     - ``f1s[k]`` couples 58.4 aF to ``outs[k]`` inside ``hold_cell`` and
       59.3 aF in the assembled column. For a 0.8 V move of ``f1s`` the
       divider moves a held output by 0.47 mV at tt and 0.52 mV with the bcs
       MIM (C2 of 72 fF). The requirement's 0.09 fF was worked out for a
       120 fF C2. At the chosen 80 fF the whole 0.5 mV row is reached at
       63 aF (58 aF at bcs), and the 0.3 mV that the sizer's settings keep for
       coupling (section droop) allows 37.5 aF at tt and 34.5 aF at bcs. The
       off switch adds nothing of its own. In ngspice on the kit's models
       alone, a 0.8 V move of its input shifted the held node by less than
       0.01 uV at tt and ff. The coupling lies in the layout, where sharing
       the signal lane puts the hold node's bar and exit stack over the
       switch's input contact and its Metal1 drop. Re-extraction with shapes
       taken out gave its parts. The two lane pieces add 1 aF. Cutting the
       input back to the switch's own contact leaves 22 aF. With the hold
       node's Metal2 riser removed, so that only its bar, exit stack and
       plate count, 22 aF remain.
     - fails ``droop`` at the ff corners, and the sizer's reserve at all
     - Bring ``f1s`` in and take ``outs`` out at different x, at least
       LANE_CLEARANCE apart. Put the input contact and its drop on the side
       of the switch away from the hold riser, bar and exit stack, with a vss
       Metal2 strap between them. State the budget in the floorplan from C2
       at the bcs MIM and the sizer's reserve. A larger C2 raises the budget,
       at the cost of current.
     - Magic's extraction of the assembled column gives ``f1s[k]`` to
       ``outs[k]`` under the budget. The second droop run of case S2 stays
       within its share of the row.
   * - F3
     - Neighbouring columns couple their stage-1 hold nodes. The hold exit on
       TopMetal1 sits 0.82 um from the cell's right edge and faces the
       neighbour's C1 plate, which starts 1.42 um inside its left edge. Magic
       gives 400 aF between ``h1s[k]`` and ``h1s[k+1]``, and the same between
       the ``h1r`` nodes. On the extracted two-column array at tt, channel 1
       reloaded 0.8 V higher and the held ``h1s[0]`` moved 1.45 mV. Of that,
       0.42 mV is the ``vin`` move of F4, so 1.03 mV comes from the
       neighbour. The error stays until the transfer and enters
       ``pedestal_mv`` and ``inl_mv``. Spacing alone helps slowly, with 325
       and 274 aF at 1 and 2 um more. Mirroring every other column gives 373
       or 578 aF.
     - eats a third of ``pedestal``
     - Draw a vss TopMetal1 strip along one side edge of each stage-1 cell,
       with TM1.b to the plates on both sides. That costs about 2.7 um of
       column width. In a trial of that geometry, Magic reported no coupling
       left.
     - On the extracted array, the held ``h1s[k]`` moves by no more than its
       budget when channel k+1 reloads 0.8 V away.
   * - F4
     - With the input rail under ``vss``, ``vin`` still couples 162 aF to
       every ``h1s``, through the switches' input drops beside the hold strap.
       On the extracted two-column array at tt, ``vin`` moved 0.8 V with no
       select high, and the held ``h1s[0]`` and ``h1s[1]`` moved 0.42 mV.
       ``vref`` does not move, so ``h1r`` is spared and the error is
       differential. Each held channel carries about 0.5e-3 of the difference
       between ``vin`` at the transfer and its own sample. That reaches the
       interior points of ``inl_mv`` and ``pedestal_mv``.
     - eats ``inl`` and ``pedestal`` margin
     - Budget it with the others of F6. If the sum does not fit, put a vss
       strap between the input drops and the hold strap.
     - On the extracted array, a 0.8 V move of ``vin`` moves every held
       ``h1s`` by no more than its budget.
   * - F5
     - The two halves of each differential pair are no longer drawn alike.
       In stage 1 the select tracks run the full height of ``sh_cell_ref``
       and end early in ``sh_cell``. ``selb[k]`` then couples 183 aF to
       ``h1r[k]`` and only 134 aF to ``h1s[k]``. On the extracted column with
       ``vin`` = ``vref`` = 1.65 V, the stage-1 differential hold step was
       -0.66 mV at tt and -0.73 mV at ff and -40 C, against 0.001 mV without
       the wiring capacitors. In stage 2 the ``outs`` lane crosses the
       ``xferb`` and ``xfer`` rails of the reference row as well as its own.
       ``outs`` sees 285 and 181 aF from ``selb[7]`` and ``sel[7]``, and
       ``outr`` 248 and 151 aF. By the divider that adds about 0.25 mV to the
       stage-2 differential step. This was not simulated.
     - eats ``pedestal`` margin
     - Give both cells of each pair the same geometry around their hold
       nodes, including the select tracks (through both stage-1 cells or
       through neither) and the shields of F1 and F3. Let only the follower
       and load differ at n above 1. Let ``outr`` cross the same select rails
       as ``outs``, or shield ``outs`` where it crosses the reference row.
     - On the extracted column with ``vin`` = ``vref``, the differential
       hold step of each stage stays within 0.05 mV of the schematic's.
   * - F6
     - The floorplan's coupling check reads the capacitors inside one cell,
       from ``f1s`` and from the input rail only. It therefore cannot see F1,
       F3 or F5, which lie across cell edges or between the two cells of a
       pair.
     - misses F1, F3 and F5
     - Run the coupling check on an extracted three-column array, whose
       middle column has neighbours on both sides. List every net that moves
       while a node holds (``f1s``, ``vin``, the ``h1s`` of the same and the
       neighbouring columns, and the select bus) against ``h1s``, ``h1r``,
       ``outs`` and ``outr``. Give each pair a budget from C1 or C2 at the
       bcs MIM, within the sizer's reserve.
     - The coupling table from that extraction, with each pair under its
       budget.
   * - F7
     - C2 must fit to the left of the signal lane, whose x (13.50 um) is set
       by the stage-1 cell. So ``slate layout`` refuses 140 and 160 fF, two
       of the five C2 values on the sizer's grid ("C2 (11.83 x 7.89 um) does
       not fit left of the signal lane at 13.5 um"). It also refuses the
       175 fF that the noise row would need. 64 of 128 swept sizings failed
       for this reason. 120 fF is the largest C2 that can be drawn.
     - blocks ``slate layout`` at sizer grid points
     - Let C2 span the column under the lanes, as C1 does, and shield the
       lanes by its bottom plate. Otherwise let the sizer refuse sizes the
       floorplan cannot draw.
     - ``slate layout`` succeeds at every point of the sizer's grid.
   * - F8
     - The master mirror sits in the device band of the bottom row, which is
       now the reference row. Its band narrows with n. ``slate layout`` fails
       ("the master's well does not fit in the first row's oxide band") at
       mirror ratio 1.5 with n = 2 and a 2 um follower, or n = 4 with any
       follower width, and at ratio 2.0 with n = 4 and followers of 2 or
       4 um. That is 6 of the 45 combinations of ratio, n and follower width.
     - blocks ``slate layout`` at sizer grid points
     - Put the master in the signal row's band, which does not scale with n,
       or draw the reference cell's band at the signal cell's height at
       every n.
     - As for F7, over the whole grid.
   * - F9
     - Pins and ring. The bus tracks run across the array and end only at
       its left edge (through the bias tap) and its right edge (through the
       end cell), with every other rail, ``xfer`` and ``xferb`` included.
       Nothing reaches the bottom edge. The select pins can therefore sit on
       the left edge and ``outs`` and ``outr`` on the top, but not the bus
       at the bottom as the floorplan says. The guard ring closes. A trial
       ring around the eight-channel assembly was DRC-clean 0.3 um outside
       the cells. At 0.2 um it gave four TGO.b errors, where the oxide bands
       end at the bias tap's left edge. Where the ring is tied to ``vss`` is
       not decided, since the ``vss`` rails stop at the cells' outline.
     - undecided, blocks the next step's ring and pins
     - State the edge of every pin in a table. Keep the ring at least
       0.3 um outside the cells. Tie it where the four ``vss`` rails end, by
       carrying them on Metal3 over the ring with stacks down to its Metal1,
       as the trial did without a DRC error. Carry the pins over the ring on
       Metal3 and Metal4 to the outer boundary.
     - The ring check on the built array, and DRC of the array with its
       ring.
   * - F10
     - The planted faults need new wording. The plan's spacing cut moves a
       rail inside the Metal1 spacing, but the rails are now on Metal3. The
       plan bridges the stage-1 signal hold nodes, while this step bridges
       the stage-2 ones. In the eight-channel assembly, three faults were
       planted and each changed the extracted netlist. The first removed the
       vias of ``sel_strap_3``, which leaves ``sel[3]`` and ``selb[3]``
       connected to nothing. The second swapped the end cell's ties. The
       third was a Metal2 bridge from the hold riser of column 3 to that of
       column 4, 3.10 to 3.30 um above the bottom of the stage-2 signal row.
       It was DRC-clean. The planted ``f1s`` wire of review V5 cannot be
       told from the unfaulted array until F1 and F2 are fixed.
     - ``spacing_cut`` and ``hold_short`` ill-defined
     - Update the plan's fault table to a Metal3 rail and to the stage-2 hold
       nodes. Give in the floorplan the place of each layout fault, with the
       bridge's y and the rail pair and distance of the spacing cut (for
       example ``vss`` to ``in``, 0.40 um cut to 0.15 um).
     - Each fault patch applied to the built array fails the check that the
       plan names, and nothing else.
   * - F11
     - The floorplan text does not match the drawn cells. In the mirrored
       hold cell, ``outs`` is carried by the full-height passing lane, not by
       "the piece that was its own input". The lanes are not a full shield.
       ``f1r`` couples 51 aF to ``outs`` and 56 aF to ``h1s`` through the
       cells its lane passes, which is harmless only because ``f1r`` does not
       move. The figures' header names ``make array`` as the command that
       writes them, while ``make floorplan`` does.
     - small
     - Correct the three passages. Say that a passing lane is safe only
       where the nodes it passes track while it moves.
     - Reading of the corrected floorplan.

The cases below held. Two-column assemblies were DRC-clean at the chosen
sizes, at n = 4 and at the starting sizes. They covered the bias tap, a column
against its neighbour, the mirrored hold cell against the unmirrored one and
against its mirrored neighbour, and the end cell, with the oxide bands, wells
and latch-up rule LU.b at every shared edge. The extracted eight-channel
arrays (chosen sizes, n = 4 and starting sizes) and the sixteen-channel array
matched the netlister's array net for net in the matching script. Each
``sel[k]`` and ``selb[k]`` reaches column k only, ``sel[7]`` also the sixteen
dummies and ``selb[7]`` the sixteen stage-2 switches, and the lanes meet
across the mirrored row. ``f1s[k]`` has no coupling to ``outr[k]`` or to any
node of another column. ``f1r[k]`` couples 51 to 59 aF to ``h1s``, ``outs``
and ``outr``, which is harmless because it moves only by the change of the
reference sample. At 16 and 32 channels the strap row grows to 17.95 and
35.55 um. The 32-channel column is 78.19 um tall, about 1700 um² per channel.

How the column floorplan answers F1 to F11
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The cells were changed for the findings at commit ffda863 and after it, and
``doc/floorplan.rst`` describes them. The coupling figures below come from a
second run of the review's own method (Magic on flattened one-, two- and
three-column assemblies, and the review's ngspice decks at tt and at ff with
-40 C, one thread) on the cells of commit ffda863, unless a row names
``make coupling``, which reads ``signoff extract``. Magic's zero behind a
shield shows the direction of a fix and is not a figure to sign off, so the
rows that rest on it stay open until the array's own extraction (F6).

.. list-table::
   :header-rows: 1
   :widths: 5 40 55

   * - ID
     - Change
     - Test or run
   * - F1
     - Both stage-1 cells carry a TopMetal1 shield on ``vdd`` inside their
       top edge, 1.64 um wide and 1.64 um from the plate, tied to the
       ``vdd`` rail through Metal4.
     - ``h1s[k]`` to ``outs[k]`` fell from 595 aF to zero and ``h1r[k]`` to
       ``h1s[k]`` from 1084 aF to zero. Case S2 moved ``outs[0]`` by 0.37 mV
       at tt and 0.40 mV at ff and -40 C, against 4.83 and 5.22 mV before.
       A 0.8 V transfer kicked the held ``h1s[0]`` by 0.015 mV, against
       1.69 mV. The shield's place is tested in ``src/layout/sh_cell.rs``
       (``shield_stands_between_the_plate_and_the_top_and_right_edges``).
       In the whole array, ``make coupling`` finds no wiring capacitor from
       any ``outs`` to a stage-1 hold node, against a budget of 10.1 aF
       (0.03 mV at the bcs MIM) for each pair of its own column.
   * - F2
     - The hold cell reaches its switch's input from the switch's far side,
       along the bottom band on Metal3. The hold node leaves from the
       dummy's far side at the lane, and ``vss`` stands between the two nets
       as a Metal1 wall over the switch's gate and down the input's side, a
       stack across the lane and Metal5 over the input's run.
     - ``make coupling``: 1.6 aF from ``f1s`` to ``outs`` inside
       ``hold_cell`` and 2.2 aF in the array, 0.018 mV with every net that
       moves while ``outs[k]`` holds, against the sizer's 0.3 mV. It was
       49 aF and 50 aF before. Each shield was extracted in turn and is
       recorded in ``data/coupling.toml``, with the split of the 49 aF
       between the pieces of the two nets (``doc/floorplan.rst``, Shields).
       The second droop run reads 0.016 to 0.057 mV over the corners
       (``signoff run`` of the hold-cell feedthrough issue), from 0.35 to
       0.44 mV.
       ``src/layout/hold_cell.rs`` tests the wall and the cover.
   * - F3
     - The same shield runs inside the right edge of both stage-1 cells.
     - ``h1s[k]`` to ``h1s[k+1]`` fell from 400 aF to zero, and so did the
       ``h1r`` pair. With ``vin``'s own move taken out, a neighbour's 0.8 V
       reload no longer moves a held ``h1s``. Tested with F1's test.
   * - F4
     - The input rail lies under ``vss``, which parts it from the hold
       strap. A ``vss`` wall on Metal1 stands over the gate of each stage-1
       switch between its two terminals and runs down to a strip on the
       ``vss`` rail under the hold strap, as in the hold cell
       (``doc/floorplan.rst``, Shields).
     - ``make coupling``: 9.0 aF from ``in`` to ``hold`` in ``sh_cell`` and
       from ``vin`` to every ``h1s`` in the array, 0.024 mV for a 0.8 V move
       of ``vin``, or 0.027 mV at the bcs MIM against its budget of
       0.15 mV. The rail under ``vss`` alone left 162 aF (0.43 mV), and the
       first layout 280 aF. Both stage-1 layouts are recorded in
       ``data/coupling.toml`` with their pieces. The transfer bench's
       ``crosstalk_mv``, the change of a held channel when channel 7 takes
       the other end of the span, read 0.023 to 0.033 mV over the corners
       in the ``signoff run`` of the cross-talk issue, against 0.383 to
       0.467 mV before the walls (``signoff sim`` of the transfer bench on
       the extraction of a137494). ``inl_mv`` fell from 0.161 to 0.199 mV
       (``signoff run`` of the hold-cell feedthrough issue) to 0.034 to
       0.076 mV, and the first droop run from 0.416 to 0.513 mV to 0.068 to
       0.104 mV. ``src/layout/sh_cell.rs`` tests the walls.
   * - F5
     - The signal cell's select tracks end 0.35 um short of its top edge,
       as high as the reference cell's reach.
     - ``src/layout/sh_cell.rs`` tests where the tracks end. The stage-1
       differential hold step on the extracted column moved from -0.66 to
       -0.07 mV at tt, or +0.08 mV with the unused select tracks held at
       their idle levels, which is still above the 0.05 mV target.
       ``make coupling`` now judges each node pair's coupling to its own
       selects. By the capacitive divider the difference leaves at most
       0.090 mV in stage 1 and 0.170 mV in stage 2 at the bcs MIM, both over
       the 0.05 mV (``miss:coupling:array_select_stage1`` and
       ``array_select_stage2``). The transfer bench measures the steps as
       they reach the decoder. At tt in the ``signoff run`` of the cross-talk
       issue, each channel's offset splits into a stage-1 part of 1.724 mV,
       as on the schematic, and a stage-2 part that carries both hold steps,
       0.198 to 0.236 mV in channels 0 to 6 and -0.054 mV in channel 7,
       against -0.480 and -0.536 mV on the schematic (``python -m
       benches.array.offset``, doc/benches.rst, Transfer bench). With every
       capacitor of a select net moved to ``vss`` the stage-2 part of
       channels 0 to 6 fell to 0.026 mV, so 0.21 mV of the 0.72 mV
       difference runs through the selects' wiring. Where the other 0.5 mV
       comes from was not traced. ``pedestal_mv`` reads 0.466 to 0.674 mV
       against its 3 mV.
   * - F6
     - ``make coupling`` also extracts the whole array and reads, for every
       held node, the coupling from each net that ends its hold at another
       level.
     - ``data/coupling.toml`` gives every kind of pair that F6 names,
       ``f1s``, ``vin``, ``outs`` and the ``h1s`` of the same, the
       neighbouring and the further columns against ``h1s``, ``h1r``,
       ``outs`` and ``outr``, a budget from C1 or C2 at the bcs MIM. The
       budgets of one node add up to no more than the sizer's 0.3 mV
       (``doc/floorplan.rst``, Coupling budgets). Every kind is within its
       budget. The largest are ``vin`` to ``h1s``, 9.0 aF against 50.6 aF,
       and ``f1s[k]`` to ``outs[k]``, 2.2 aF against 13.8 aF, and no pair
       between channels has a wiring capacitor. The selects are judged at
       their own edge, as F5 gives.
   * - F7
     - The signal lane goes as far right as the hold cell's devices allow,
       which leaves C2 the room left of it, and the sizer draws the whole
       column for every candidate and never chooses one that cannot be
       drawn.
     - ``src/layout/column.rs`` draws the column with C2 of 140, 160, 175
       and 400 fF, the last two above the sizer's grid, and ``make sizing``
       kept its choice with the column's area of 1522 um2 a channel.
   * - F8
     - The master sits in the band of the stage-1 signal row.
     - ``src/layout/column.rs`` builds the column at mirror ratio 1.5 with
       n = 4 and a 2 um follower, one of the failing cases.
   * - F9
     - ``doc/floorplan.rst`` has a table of the edge of every port. The
       tiler puts the guard ring 0.5 um outside the cells and ties it to the
       ``vss`` rails where they cross it on both sides.
     - ``make check-ring`` (``tests/python/ring.py``, with
       ``tests/python/test_ring.py``) passes on the built array, and DRC of
       ``sampler_array`` in ``signoff run`` passes.
   * - F10
     - ``spacing_cut`` brings the ``vin`` port wire 0.15 um from the ``vss``
       rail on Metal3, and ``hold_short`` bridges the stage-2 signal hold
       nodes of channels 3 and 4 on Metal3 between their exit stacks.
     - The patches in ``tests/faults/`` and their ``[[fault]]`` entries in
       ``signoff/sampler.toml``. Each was also applied to a scratch copy,
       where ``spacing_cut`` failed M3.b, ``hold_short`` failed LVS with
       ``outs[3]`` and ``outs[4]`` shorted and stayed DRC-clean. The first
       ``hold_short`` bridged the hold risers at their lowest Metal1 via.
       Once the hold node rose at the lane, the lowest via at that x was
       the ``vss`` stack of the shields, so the bridge joined ``vss`` to
       ``vss`` and LVS passed (``signoff run`` of the hold-cell feedthrough
       issue). The patch now takes the hold label's own Metal3 pad, and the
       scratch copy failed LVS with ``outs[3]`` and ``outs[4]`` shorted.
   * - F11
     - ``doc/floorplan.rst`` was corrected in the three places, and the
       figures name ``make floorplan``.
     - The floorplan text as committed.

The second run also found the reference lane 2.3 um from the ``outs`` lane
inside the hold cell once the shields had widened the column, with 101 aF
between ``f1r`` and ``outs``. Moving the signal lane to the right, as F7
does, put the lanes 11 um apart, and ``signoff extract`` of the hold cell
with the passing lane labelled then gave 1.5 aF. The shields add to the hold
nodes' capacitance, 3.8 fF on ``h1s``, 2.6 fF on ``h1r`` and 0.65 fF on
``outs`` in the middle of three columns, mostly in place of coupling that
went to ``vss`` or to the other hold node before.
