Bench definitions
=================

The array benches are built in the plan's step 5 ("slate-sampler architecture",
sections Benches and Order of work). They follow the plan's Benches section,
with three changes that came from a second reading of the plan against the
specification. This page is what the bench issue builds. Each change names
the case of ``doc/design_review.rst`` that it answers.

Every bench instantiates ``sampler_array`` with a 1 us slot, 400 ns selects
with 5 ns edges, 20 fF on each ``outs`` and ``outr``, ``gmin=1e-15`` and one
ngspice thread.

Read instants
-------------

A sample is read at the instant its select starts to fall, 700 ns into its
slot. This is where acquisition is judged (finding R3), and it is the start of
every hold step, which ends 20 ns after the select has fallen.

The INL figures are read differently. Stage 2 is still tracking when
``sel[7]`` starts to fall, so a value read then is the follower's output and
not what the decoder receives. We read ``outs - outr`` in hold instead, at
least 20 ns after ``sel[7]`` has fallen, for the interior level and both end
points (case S3). The rows ``inl`` and ``inl_mismatch`` both use this instant.

Transfer bench
--------------

Stage 2 is preset by ``.ic`` to -400 mV in every channel. The three frames
then carry, in every channel, one interior level, then -400 mV, then +400 mV.
The eight interior levels are spread over the span, and channel 7 gets the
highest of them, because its follower already slews during its own select.

With this order every channel's stage 2 makes the full 0.8 V rise from
-400 mV to +400 mV in frame C, the slowest transfer a codeword can ask for
(case S1). With the plan's earlier order (preset +400 mV, then -400 mV,
interior, +400 mV) the largest rise was 711 mV, and a follower too slow for a
full-span rise passed.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``pedestal_mv``
     - For each sample, the stage-1 differential hold step (``h1s - h1r``)
       plus the stage-2 differential hold step (``outs - outr``), worst over
       samples (finding R6).
   * - ``inl_mv``
     - For each channel, the deviation of its held interior ``outs - outr``
       from the line through its own held end points, worst over channels
       (finding R2, case S3).
   * - offset spread
     - Printed beside them for the datasheet. It is not INL.

Droop bench
-----------

The bench has two runs, and ``droop_mv`` is the worse of them.

In the first run, one frame is taken at the ends of the span and then every
select stays low for 16 us with ``vin`` parked at the other end. This run
gives the leakage of every hold node of both stages.

In the second run the same frame is transferred to stage 2, and then
``sel[0]`` to ``sel[6]`` load samples at the opposite end of the span while
``sel[7]`` stays low. Each ``f1s[k]`` then moves by up to 0.8 V while
``outs[k]`` holds, as it does in normal use 600 ns after every transfer. The
stage-2 nodes are measured over 16 us across these loads (case S2). On about
140 fF, 0.09 fF of coupling from ``f1s[k]`` already moves ``outs[k]`` by the
whole 0.5 mV of the droop row.

Both runs start the measurement 100 ns after the switch of the measured node
opens.
