Bench definitions
=================

The array benches are built in the plan's step 5 ("slate-sampler architecture",
sections Benches and Order of work). The acquisition, transfer, supply and
start-up benches are built, each a Python command in ``benches/`` that signoff
runs on the extracted array at every corner. The droop, noise and application
benches are not built yet. They follow the plan's Benches section,
with the changes below, which came from a second reading of the plan against
the specification (cases S1 to S3) and from a review of those changes
(findings V1 to V8). This page is what the bench issue builds. The cases and
findings, with their numbers, are in ``doc/design_review.rst``.

Every bench instantiates ``sampler_array`` with a 1 us slot, 400 ns selects
with 5 ns edges, 20 fF on each ``outs`` and ``outr``, ``gmin=1e-15`` and one
ngspice thread. The extraction that the benches run on must keep coupling
capacitors between nets, because the second droop run measures nothing else
(V5).

Read instants
-------------

A sample is read at the instant its select starts to fall, 700 ns into its
slot. This is where acquisition is judged (finding R3).

Held values are read 20 ns after ``sel[7]`` has fallen, exactly, for every
channel. Stage 2 is still tracking when ``sel[7]`` starts to fall, so a value
read earlier is the follower's output and not what the decoder receives (S3).
A later read would pick up the next frame's loads through coupling (V6). The
INL rows, the pedestal figure and the offset spread all use this instant.

Transfer bench
--------------

Stage 2 is preset by ``.ic`` to the stage-1 follower output for -400 mV at
the corner being run, taken from an operating point. The design review found
that output about 0.25 V apart between the corners, so a fixed preset would
give each corner a different first step (V7). The three frames then carry,
in every channel, one interior level, then -400 mV, then +400 mV. The eight
interior levels are spread over the span, and channel 7 gets one near the
middle of it, where a bow of its transfer shows most (V7).

With this order every channel's stage 2 makes the full 0.8 V rise from
-400 mV to +400 mV in frame C, the slowest transfer a codeword can ask for
(S1). With the plan's earlier order the largest rise was 711 mV, and a
follower too slow for a full-span rise passed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``pedestal_mv``
     - For each sample of channel k, ``outs - outr`` held, minus
       ``f1s - f1r`` at the read instant of ``sel[k]``, worst over samples.
       This is the hold step of both stages as it reaches the decoder
       (finding R6). Channel 7 is taken the same way, because its two
       stages open on one edge and only a small part of its stage-1 step
       reaches stage 2 (V1).
   * - ``inl_mv``
     - For each channel, the deviation of its held interior ``outs - outr``
       from the line through its own held end points, worst over channels
       (finding R2, S3).
   * - ``transfer_settle_mv``
     - For each sample of channels 0 to 6, ``outs`` at the read instant of
       ``sel[7]`` minus ``f1s`` 300 ns after ``sel[7]`` has fallen, worst
       over samples. It shows a stage-2 transfer that has not settled, which
       otherwise reaches only the INL row, at about half weight (V3). The
       project holds it to 0.2 mV in its own configuration.
   * - offset spread
     - Printed beside them for the datasheet. It is not INL.

Droop bench
-----------

The bench has two runs, and ``droop_mv`` is the worse of them. In both, the
figure of a node is the largest ``abs(V(t) - V(t0))`` over its 16 us window,
which starts 100 ns after its switch opens, so that a disturbance which
returns before the window ends is still seen (V4).

In the first run, one frame is taken at the ends of the span and then every
select stays low for 16 us with ``vin`` parked at the other end. This run
gives the leakage of every hold node of both stages.

In the second run every channel takes the same end of the span, and the frame
is transferred to stage 2. Then ``sel[0]`` to ``sel[6]`` load one frame at the
opposite end, as they do in normal use 600 ns after every transfer, and stay
low after it with ``vin`` parked. Each ``f1s[k]`` then moves by 0.8 V while
``outs[k]`` holds. Only ``outs`` and ``outr`` are measured in this run, since
the stage-1 nodes take new samples on purpose (S2, V4). On about 140 fF,
0.09 fF of coupling from ``f1s[k]`` already moves ``outs[k]`` by 0.51 mV,
the whole of the droop row (``make cases``, case S2).

The bench prints the leakage part (first run) and the feedthrough part
(second run) beside ``droop_mv``, and a planted fault that runs an ``f1s``
wire beside an ``outs`` wire must fail ``spec:droop`` (V5).

Run time
--------

The second droop run adds seven runs of about 24 us, and coupling capacitors
enlarge every extracted netlist. A whole ``signoff run`` on such an
extraction is timed on two cores (``taskset -c 0,1``) before the bench set
lands, as finding R9 asks (V8).

As built
--------

Four details of the built benches go beyond the definitions above. Every
hold node that a bench presets is checked at the start of its run, and a node
more than 1 mV from its preset fails the bench, because ngspice drops every
``.ic`` when it falls back on a transient operating point.

.. list-table::
   :header-rows: 1

   * - Bench
     - Detail
   * - all
     - The maximum step is 1.9 ns. At 2 ns the time points fell on the
       stimulus's 5 ns grid and ngspice stopped with "Timestep too small" at
       four corners. ``rshunt=1e15`` joins ``gmin=1e-15`` in every run, so
       that the select nets which a layout fault leaves open have a path to
       ground.
   * - acquisition
     - Two frames of 1.5 V steps between 0.9 V and 2.4 V, every channel
       stepping up once and down once within its own select. Stage 2 starts
       where a transfer of the stage-1 presets would leave it, taken from a
       first run of 10 ns, so that channel 7 carries stage 2 across the span
       as in use. Each channel's worst is printed as ``error_mv_chK``.
   * - transfer, supply
     - The stage-1 hold nodes are preset with stage 2, from the same
       operating point, because with every select low ngspice found no
       operating point for the extracted array.
   * - start-up
     - Ten frames at mid-span from discharged hold nodes. The project's row
       ``startup_frames`` in ``signoff/sampler.toml`` holds it to the sizer's
       limit of 8 frames at tt and ss_cold, the corners that review D4 names.
