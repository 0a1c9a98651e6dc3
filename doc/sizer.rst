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
combines them, so the whole grid takes about five seconds in ``make sizing``.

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
     - settling of a 1.5 V rising step to 0.2 mV on C2 at the corner's MIM,
       the load, ``node.wiring_ff``, ``node.follower_ff`` and
       ``node.well_ff``, at the follower current that the driven bench
       simulated at that corner (cases S1 and V2)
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
the noise at each corner (see Noise below) with the least current of a
feasible candidate that would meet the noise stretch row there (finding R10),
the area of a channel,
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

The acquisition row's 1.5 V step reaches stage 2 on ``sel[7]``. A channel
that goes from 0.9 V to 2.4 V between two codewords needs its stage-1
follower to carry the stage-2 node up by 1.5 V within the 400 ns of the
select, and channel 7 does this during its own sample. The rising edge is
slew-limited, because the follower turns off and only its load current
charges the node. The rule therefore takes the 1.5 V rise, not the 0.8 V of
the ±400 mV span, and settles it to 0.2 mV, which also covers the transfer's
own settling row. The worst corner is ss at 85 C, where the follower's gm is
lowest and the linear tail longest.

The node is C2 at the corner's MIM, the 20 fF load, 10 fF of wiring (case
S1), 12 fF on the follower output and the follower's n-well. That well sits
on the follower output, and its junction to the substrate is not in the
kit's extraction, so the benches on the extracted array do not see it.
``node.well_ff`` keeps 14 fF for it. That is the drawn well of the grid's
widest follower, 8 um, at zero bias, by the area and edge figures of the
kit's ``ddnwpsub`` diode model, and a reverse-biased well holds less.

This rule sets the follower current. At 1 uA the chosen follower slews the
node at about 6 V/us, and the rule uses almost all of the select at ss_hot.
At that current the starting 3/4 um load has too little headroom, so the
load is 6/4 um.

The rule's margin, ``margin.follower_settle``, rests on a comparison that
still steps the follower by 0.8 V, while the rule takes 1.5 V. With a 1.5 V
step the simulated settling runs well past the equations, mostly while the
bias line recovers from the load's kick, and the chosen sizing would then
miss this rule. ``signoff/pending`` holds it as
``miss:equations:follower_step``. The acquisition bench sees the same
recovery on the extracted array, and its row is met.

Noise
-----

The noise row is a stretch row, so it takes no part in the choice. For each
corner the sizer gives the differential output noise of one channel. The
sampled noise of the two stage-1 cells and of the two stage-2 sides are
independent, so they add in power, and the sum is made worse by
``margin.noise``. Each stage-1 cell holds kT/C1, with the switch junctions in
C1.

While stage 2 tracks, its hold node is driven by the stage-1 follower through
the stage-2 switch. We call the hold node's capacitance C, which is C2 at the
corner's MIM plus the decoder's load. Seen from the switch, the follower's
output is a source of resistance 1/gm in series with Ron. The switch's thermal
noise therefore divides between Ron and 1/gm, and only gm·Ron / (1 + gm·Ron)
of its kT/C reaches the hold node. That is a small part, since 1/gm is several
times Ron at the follower currents we use. The channel noise of the follower
and its load flows into the follower's output and reaches the hold node as
F / (1 + gm·Ron) of kT/C. In all, each side holds::

   v² = kT/C · (gm·Ron + F) / (1 + gm·Ron),   F = γ (n_f + n_l · gm_l / gm)

with gm and gm_l the follower's and the load's transconductance from the
follower equations at the follower current of the driven bench, and n_f and
n_l their slope factors from the device figures. The drain current noise of a
saturated device is 4kT·γ times its channel conductance at zero drain
voltage, which is n·gm, so the slope factor belongs in F. γ is ``noise.gamma``
(2/3). Ron is that of the stage-2 PMOS with its source at the follower's
output for a mid-span input, 1.65 V plus Vsg. The reference side at n draws
its follower and load at 1/n of the widths with 1/n of the current, so it has
the signal side's Vsg and F and 1/n of its gm. Its gm·Ron is smaller, and it
is a little noisier than the signal side.

The capacitance of the follower output is left out. It shunts a part of the
follower's noise and adds a part of the switch's, and since F is above 1 the
first is the larger, so leaving it out errs high.

``make accuracy`` compares each side with ngspice at tt and at ff_hot, where
kT is largest, on the signal side and on the reference side at n = 2 and 4
(figure ``noise_stage2``). ``margin.noise`` covers the least margin of that
figure and of the stage-1 kT/C, and ``slate size`` refuses it below either.
``slate size --evaluate SIZING --json`` gives each corner's single-ended parts
without the margin under ``noise_parts``, with their power sum as
``total_uv``, and the figure after the margin as ``noise_uv``.

Noise study
-----------

The noise row is out of reach on the grid that chooses the design, so the
noise study asks what it would cost. The ``[study]`` section of
``data/sizer.toml`` lists wider values of four knobs: C1, C2, the follower's
width and the mirror ratio. Each list holds the grid's own values, so every
candidate of the search is also a candidate of the study. The other knobs keep
the grid's values. ``slate size`` judges every candidate of this widened grid
with the same parts, rules and margins as the search, and the noise is the
sizer's own figure after ``margin.noise``. The search itself never reads
``[study]``, so ``data/sizing.toml`` does not depend on it.

Of the candidates that meet every rule, the supply row included, the study
keeps two curves: for each supply current, the least noise at tt and the least
noise at the worst corner of any candidate at that current or below. A column
that the layout generator cannot draw is passed over. The least current at
which every corner meets the noise row is then taken as the search takes its
choice: at equal current a cell within the area stretch row first, then the
smaller area. The study also gives the least current that meets the noise row
within the area row. Where no candidate meets the noise row, the report counts
the rules that the candidates meeting it miss, and writes the candidate that
misses a single rule by the smallest share in place of the sizing.

.. list-table::
   :header-rows: 1

   * - File
     - Written by
     - Contents
   * - ``doc/sizing.rst``, section Noise study
     - ``make sizing``
     - the widened grid, the curve as a table, the least current meeting the
       noise row with its sizes, area, pedestal and figures at every corner
   * - ``data/noise_study.toml``
     - ``make sizing``
     - the curve and the point that meets the row, for the plot
   * - ``doc/noise_study.svg``
     - ``make sizing``, through ``python -m benches.design.noise_study``
     - the curve drawn as least supply current against predicted noise
   * - ``data/noise_sizing.toml``
     - ``make sizing``
     - the least-current sizing that meets the noise row, in the form of
       ``data/sizing.toml``
   * - ``data/noise_sizing_check.toml``
     - ``make sizing-check SIZING=data/noise_sizing.toml``
     - that sizing on channels 0 and 7 at schematic level

``make devices`` characterises the study's follower widths beside the grid's,
and leaves the figures of the grid's sizes as they were.

On the study's grid no candidate meets the noise row and every rule within
the 12 uA supply row ("Sizing", Noise study). Every candidate that meets the
noise row misses the full-span rise rule, because the larger C2 that the
noise needs cannot be carried up 1.5 V within the select at the currents the
supply row allows. The nearest miss draws 10.2 uA, with C1 of 1500 fF, C2 of
180 fF, a 32/0.5 um follower at 1 uA and n = 4, and its rise takes 575 ns at
ss_hot against the 400 ns of the select. It is written to
``data/noise_sizing.toml``.

The schematic check of that sizing (``make sizing-check
SIZING=data/noise_sizing.toml``, in ``data/noise_sizing_check.toml``) shows
the missed rule as an acquisition error of channel 7's stage-1 node of up to
0.57 mV at ss_cold, from its follower slewing during its own select, and as
an outs node still up to 0.94 mV behind its follower where ``sel[7]`` starts
to fall. The check reads that lag as the drop across the stage-2 switch, so
it does not tell how far the follower itself still has to go. The pedestal
stayed within the sizer's figure and the channel supply was 1.16 to 1.21 uA.
No extraction or signoff bench was run on it, since it is not laid out.

The study's curve starts at 8.3 uA, below the chosen design's 10.2 uA. With C1
of 1500 fF and a 32/0.5 um follower every rule is also met at a mirror ratio
of 4.05 and n = 4, at 4599 um2 a channel, above the area stretch row. Those
values lie outside the grid, and the grid, with it the chosen design, is
left as it is here.

``node.follower_ff`` keeps 12 fF on the follower output whatever the
follower's width, and ``node.well_ff`` holds the well of an 8 um follower, so
both read the rise of a 32 um follower short of what its layout would give.
