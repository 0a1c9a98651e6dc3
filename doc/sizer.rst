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

A channel can go from -400 mV to +400 mV between two codewords, so the
stage-1 follower must carry its stage-2 node up by 0.8 V within the 400 ns of
``sel[7]``. The rising edge is slew-limited, because the follower turns off
and only its load current charges the node. The worst corner is ss at 85 C,
where the follower's gm is lowest and the linear tail longest. At the
starting sizes ``make cases`` left 0.163 mV at the read instant at ss_hot
with 10 fF of wiring (case S1), which is why the rule takes the whole node
and its margin.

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

On the study's grid the noise row is met at every corner from 8.2 uA, with
C1 of 1500 fF, C2 of 170 fF, a 32/0.5 um follower at a mirror ratio of 4 and
n = 4 ("Sizing", Noise study). It meets the row with almost nothing
to spare at ff_hot, and its channel area is above the area stretch row. No
candidate within the area row meets the noise row.

The schematic check of that sizing (``make sizing-check
SIZING=data/noise_sizing.toml``, in ``data/noise_sizing_check.toml``) held the
pedestal within the sizer's figure at every corner, and the channel supply was
0.89 to 0.95 uA against the 1.0 uA predicted. The residue of the 0.8 V rise
stayed at 0.013 mV or below against the 0.2 mV bound, though above the small
predicted residue by more than ``follower_settle`` allows at five corners.
The acquisition error of channel 7 on the rising 1.5 V step was 0.35 to
1.20 mV, and 1.20 mV at ss_hot is above the 1 mV row. Channel 0 stayed below
0.0002 mV. Channel 7's stage 2 tracks its follower during its own select, and
at 800 nA the follower carries its stage-2 node up 1.5 V at about 3.8 V/us by
the equations, so the node is still rising when the sample is read. The
equations leave that out, as the pending rows of the chosen sizing already
say for its much smaller error. The study's sizing therefore does not hold the
acquisition row at schematic level.

Raising that sizing's mirror ratio from 4 to 5, so that each follower carries
1 uA, gives ``data/noise_sizing_1ua.toml`` at 10.2 uA by the sizer's count.
Its schematic check (``make sizing-check SIZING=data/noise_sizing_1ua.toml``,
in ``data/noise_sizing_1ua_check.toml``) put channel 7's acquisition error at
0.01 to 0.76 mV, worst at ss_cold and within the 1 mV row at every corner.
The pedestal stayed within the sizer's figure, -1.02 mV at worst, and the
channel supply was 1.07 to 1.16 uA against the 1.25 uA predicted.

The noise bench also ran on the schematic array of each sizing, written by
``slate netlist --sizing`` into ``build/`` and run with the ``SIGNOFF_*``
variables and corner headers of the timed ``signoff run`` of the noise issue.
The 8.2 uA sizing read 193.7 to 267.1 uVrms and the 1 uA one 192.9 to
265.2 uVrms, both worst at ff_hot, against 300.0 and 296.7 uVrms that the
sizer predicts after its margin. The noise row can therefore be met within
the 12 uA supply row, at about 10.2 uA with the 1 uA followers, and the
channel then takes 4860 um2 against the 3000 um2 of the area stretch row.
The chosen design stays the least-current one.

The study's curve starts at 5.2 uA, below the chosen design's 6.2 uA,
because with C1 above the grid's 300 fF every rule is also met at n = 4 and
a mirror ratio of 2.5. The sizer says the same of C1 at 400 fF with the
chosen 4/0.5 um follower, at 1765 um2 a channel. The grid, and with it the
chosen design, are left as they are here.

The follower's n-well is tied to its source, so its capacitance to the
substrate hangs on the follower output. ``node.follower_ff`` keeps 12 fF there
whatever the follower's width, and the schematic check has no well, so both
read the rise of a 32 um follower short of what the layout will give.
