Sizer rules
===========

``slate size`` is step 3 of the plan ("slate-sampler architecture", sections
Sizer and Order of work). It judges every candidate of the grid in
``data/sizer.toml`` at all seven corners of the limits file, with the figures
of ``slate equations``, and keeps the candidate of least supply current that
meets every rule below at every corner after its margin. The limits come from
the limits file and are never typed again. The grid, the margins and the
parts of the limits held back are settings in ``data/sizer.toml``, each with
its reason, and ``slate size`` refuses a margin below the ``least_margin`` of
its figures in ``data/accuracy.toml``. The chosen sizes and the report are in
``doc/sizing.rst``.

Search
------

The search is exhaustive and deterministic. Candidates are taken in one fixed
order, and the same inputs write a byte-equal ``data/sizing.toml``. The
figures of the stage-1 cell depend only on its switches and C1, those of the
stage-2 node only on its devices and C2, and those of the follower only on
the follower, the load, the mirror ratio and C2. Each is worked out once per
corner for every combination of its own knobs, and each candidate then
combines them, so the whole grid takes about a second.

Among the candidates that meet every rule, the least supply current wins.
At equal current a cell within the area stretch row comes first, then the
larger C1, since a larger C1 lowers the noise and the stage-1 step at no
current, then the smaller area. A candidate that the layout generator cannot
draw is never chosen, and the report counts them.

Rules
-----

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Rule
     - Figure
     - Margin and limit
   * - acquisition
     - what is left after 400 ns of a 1.5 V step in both directions, with the
       transmission gate's Ron taken at the node's voltage all along the step
     - Ron times ``margin.ron_c``, against the acquisition row
   * - pedestal
     - for each end of the span, the stage-1 differential step from the
       equations plus the stage-2 differential step with the dummy, the
       simulated one of ``[[stage2_differential]]`` at that corner and n
       scaled by C2 and the load (findings R6, R7 and D2)
     - ``margin.pedestal_stage1`` and ``margin.stage2_step`` on their
       magnitudes, against the pedestal row
   * - droop
     - leakage over 16 us of the stage-1 node behind both switches and of the
       stage-2 node behind its switch and beside its dummy
     - ``margin.droop``, against the droop row less ``droop.feedthrough_mv``
       (case S2)
   * - inl
     - the bow of the stage-1 step and of the stage-2 step across the span,
       and ``inl.follower_mv`` for the follower
     - as the pedestal, against the INL row
   * - full-span rise
     - settling of a 0.8 V rising step to 0.2 mV on C2 at the corner's MIM,
       the load, ``node.wiring_ff`` and ``node.follower_ff``, at the follower
       current that the driven bench simulated at that corner (cases S1 and
       V2)
     - ``margin.follower_settle``, against the 400 ns of ``sel[7]``
   * - load headroom
     - the load's source-drain voltage above its saturation voltage with the
       follower at the top of the span
     - at least ``headroom.load_v``
   * - start-up
     - frames from discharged hold nodes until every output is within 1 mV,
       at the chosen n (finding D4)
     - at most ``startup.frame_limit``
   * - supply current
     - the master mirror's reference and sixteen followers, the reference ones
       at 1/n of the current, at the nominal mirror ratio
     - the supply row. This is also the objective

The report also prints the paper's 20 Ron·C clock rule for the chosen cell,
the noise at each corner with the least current of a feasible candidate that
would meet the noise stretch row there (finding R10), the area of a channel,
and the supply current with the master mirror's ratio tripled, which must
exceed the supply row for the planted mirror fault to be caught (finding D1).

The stage-2 steps
-----------------

The stage-2 differential step is not an equation's ratio but a simulated
figure in millivolts, because with the dummy it is a small difference of two
large charges. The sizer takes it from the follower-driven runs of
``make accuracy`` and scales it by C2, so it refuses a grid whose stage-2
switch, dummy or load differ from the ones simulated. The simulated step also
follows the follower's output impedance, which the scaling leaves out.
``margin.stage2_step`` covers that, and ``make sizing-check`` shows whether it
held at the chosen sizes.

The data depend on one another. ``make split`` and ``make accuracy`` measure
at the sizes of ``data/sizing.toml``, and ``slate size`` reads what they
measured. After a new sizing both are run again, and ``slate size`` again,
until it keeps its choice.

Full-span transfer
------------------

A channel can go from -400 mV to +400 mV between two codewords, so the
stage-1 follower must carry its stage-2 node up by 0.8 V within the 400 ns of
``sel[7]``. The rising edge is slew-limited, because the follower turns off
and only its load current charges the node. The worst corner is ss at 85 C,
where the follower's gm is lowest and the linear tail longest. At the
starting sizes ``make cases`` left 0.163 mV at the read instant at ss_hot
with 10 fF of wiring (case S1), which is why the rule takes the whole node
and its margin.
