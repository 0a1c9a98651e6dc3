Bench definitions
=================

The array benches are built in the plan's step 5 ("slate-sampler architecture",
sections Benches and Order of work). The acquisition, transfer, supply,
start-up, droop and noise benches are built, each a Python command in
``benches/array/`` that signoff runs on the extracted array at every corner.
The application bench is not built yet. They follow the plan's
Benches section,
with the changes below, which came from a second reading of the plan against
the specification (cases S1 to S3) and from a review of those changes
(findings V1 to V8). This page is what the bench issue builds. The cases and
findings, with their numbers, are in ``doc/design_review.rst``.

Every bench instantiates ``sampler_array`` with a 1 us slot, 400 ns selects
with 5 ns edges, 20 fF on each ``outs`` and ``outr``, ``gmin=1e-15`` and one
ngspice thread, at the simulator settings of the study below. The extraction that the benches run on must keep coupling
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
give each corner a different first step (V7). Five frames follow. The first
carries +400 mV in every channel and the second -400 mV. The third and fourth
take the same two ends in channels 0 to 6 with channel 7 at the other end, and
the last carries one interior level in every channel. The eight interior
levels are spread over the span, and channel 7 gets one near the middle of it,
where a bow of its transfer shows most (V7).

In the first frame every channel's stage 2 makes the full 0.8 V rise from the
preset at -400 mV to +400 mV, the slowest transfer a codeword can ask for
(S1). With the plan's earlier order the largest rise was 711 mV, and a
follower too slow for a full-span rise passed.

While channel k holds its stage-1 sample, ``vin`` carries the samples of
every later channel, so any coupling from the input onto ``h1s[k]`` makes the
value that channel k hands to stage 2 depend on another channel's sample.
Frames whose channels all take one level cannot show this, because ``vin``
then stays put after channel k has sampled. The third and fourth frames move
``vin`` by the whole span in channel 7's slot instead, after channels 0 to 6
have sampled. Each of them follows a frame whose channels 0 to 6 sat at the
same end as those before its uniform partner, so the two frames of a pair
differ in channel 7's sample alone.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``pedestal_mv``
     - For each sample of channel k, ``outs - outr`` held, minus
       ``f1s - f1r`` at the read instant of ``sel[k]``, worst over the
       samples of every frame, the mixed ones included, since the decoder
       receives those values too. This is the hold step of both stages as it
       reaches the decoder (finding R6). Channel 7 is taken the same way,
       because its two stages open on one edge and only a small part of its
       stage-1 step reaches stage 2 (V1).
   * - ``inl_mv``
     - For each channel, the deviation of its held interior ``outs - outr``
       from the line through its own held end points, worst over channels
       (finding R2, S3).
   * - ``crosstalk_mv``
     - For each of channels 0 to 6, the held ``outs - outr`` with channel 7
       at the other end of the span, minus the same with channel 7 at its
       own end, at both ends, worst over the 14 differences. The project
       holds it to 0.2 mV in its own configuration.
   * - ``transfer_settle_mv``
     - For each sample of channels 0 to 6, ``outs`` at the read instant of
       ``sel[7]`` minus ``f1s`` 290 ns after ``sel[7]`` has fallen, worst
       over samples. It shows a stage-2 transfer that has not settled, which
       otherwise reaches only the INL row, at about half weight (V3). The
       project holds it to 0.2 mV in its own configuration.
   * - offset spread
     - Printed beside them for the datasheet. It is not INL.

``f1s`` is read for ``transfer_settle_mv`` 5 ns before ``vin`` leaves the
frame's last level. It used to be read 300 ns after ``sel[7]`` had fallen,
5 ns after ``vin`` had stepped to the next frame's first level. That step
reached every held ``h1s`` through the input's coupling (review F4), and on
the layout of that time, before the stage-1 walls, the figure read 0.570 to
0.701 mV over the corners in the ``signoff run`` of the hold-cell feedthrough
issue. In the ``signoff run`` of the stage-2 acquisition issue it read 0.117
to 0.128 mV. At tt in that run ``outs`` lay within 2 uV of ``f1s`` at the
read instant itself (a scratch reading of the run's waveforms), so the figure
is almost wholly the move of ``f1s`` in the 290 ns after the transfer.

The offset spread comes almost entirely from channel 7. In the ``signoff
run`` of the stage-2 acquisition issue it read 0.249 to 0.311 mV over the
corners. At tt, ``python -m benches.array.offset parts`` on that run gives
offsets of 4.259 to 4.293 mV in channels 0 to 6 and 4.015 mV in channel 7,
with a stage-1 part of 4.231 to 4.233 mV in every channel, as on the
schematic. The spread is therefore made where stage 2 holds, at the fall of
``sel[7]``. On the schematic the offsets are 3.303 and 3.290 mV, a spread of
0.013 mV (``signoff sim`` of the transfer bench with ``--schematic`` at tt on
28528e5). There channels 0 to 6 carry their whole stage-1 hold step into
stage 2, while channel 7, whose two stages open on one edge, catches only
part of its own. On the extraction, column 7 is also the only column whose
nets couple to wiring that moves on that edge besides the ``xfer`` rails.
Its own select pair passes ``f1r[7]``, and the end cell's tracks run beside
``f1s[7]`` and ``outs[7]``. With the part of these
capacitors above channel 0's moved to ``vss`` by ``python -m
benches.array.offset run`` on the tt folder of that signoff run, channel 7's
offset rose by 0.077 mV for the select pair and by 0.103 mV for the end cell.
With every capacitor of a select net moved to ``vss`` the spread fell to
0.014 mV. Run again at reltol 1e-6 or at a 0.95 ns maximum step, none of
these figures moved by more than 0.004 mV.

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

The table gives the droop at every corner from the ``signoff run`` of the
stage-2 acquisition issue, on the stage-1 cells with their ``vss`` walls
(``doc/floorplan.rst``, Shields). The first run's worst lies on ``h1s[6]`` at
every corner, in a spike at the fall of ``sel[7]`` that is gone within
10 ns. At ff_hot ``h1s[6]`` peaked at 0.057 mV, 2.7 ns into the fall, and
sat at -0.010 mV before ``sel[7]`` rose and after it fell, the step that
``vin``'s 0.8 V move at the start of slot 7 leaves through the 7.3 aF of
coupling that the walls leave (a scratch reading of the run's waveforms). The
second run's worst lies on ``outs`` of channel 0, 1, 5 or 6. The hold cell's
shields leave 2.15 aF from ``f1s`` to ``outs``, about 0.014 mV for a 0.8 V
move, and the hot corners add the hold node's leakage.

.. list-table::
   :header-rows: 1

   * - Corner
     - ``droop_mv``
     - ``leakage_mv``
     - ``feedthrough_mv``
   * - tt
     - 0.045
     - 0.045
     - 0.013
   * - ss_cold
     - 0.037
     - 0.037
     - 0.012
   * - ss_hot
     - 0.041
     - 0.041
     - 0.034
   * - ff_cold
     - 0.051
     - 0.051
     - 0.015
   * - ff_hot
     - 0.057
     - 0.057
     - 0.046
   * - sf_cold
     - 0.044
     - 0.044
     - 0.013
   * - fs_hot
     - 0.047
     - 0.047
     - 0.038

Before the walls, in the ``signoff run`` of the hold-cell feedthrough issue,
the first run read 0.416 to 0.513 mV, over the row at ff_cold and ff_hot.
Every worst lay on ``h1s[0]``, which the input rail's 0.16 fF moved by 0.38
to 0.46 mV for the whole window in the droop issue's run. Before the hold cell's
shields, in the timed ``signoff run`` of the droop issue, the second run read
0.345 to 0.436 mV, worst at ff_hot, through 0.050 fF from ``f1s`` to ``outs``.

Noise bench
-----------

When a switch opens, its hold node keeps whatever noise it carried at that
instant. The sampled noise of a stage is therefore the noise of its hold node
in track mode, integrated over frequency, and the bench takes it from ngspice
``.noise`` runs on the extracted array rather than from a transient.

The bench runs channel 0. Channels 0 to 6 are one schematic. Each samples
on its own select, holds while the later channels sample, and hands over to
stage 2 on ``sel[7]``, so its output carries the whole sampled noise of both
stages. Channel 7 opens both of its stages on one edge, and stage 2 then
keeps only the part of the stage-1 noise that the follower has passed at that
instant, so it is quieter. With ``--channel`` the bench runs any of channels
0 to 6. In scratch runs at tt on the extraction of 28528e5, channel 0 read
314.336 uVrms and channels 1 to 6 read 314.316 uVrms each.

Each input level takes two runs with the selects held at DC.

- In the stage-1 run ``sel[0]`` is high and ``sel[7]`` low, and the noise is
  integrated at ``h1s[0]`` and at ``h1r[0]``. The same run reads each
  follower's DC gain with ngspice's ``tf``.
- In the stage-2 run ``sel[7]`` is high and ``sel[0]`` low, so the followers
  drive stage 2 while their gates sit on C1, and the noise is integrated at
  ``outs[0]`` and at ``outr[0]``.

A held node has no DC path in the extraction, so an operating point would
put it wherever leakage left it. Every held node is therefore tied to the
node it last tracked through a 1 GOhm resistor that ngspice treats as
noiseless (``noisy=0``). The nodes ``h1s``, ``h1r``, ``f1s`` and ``f1r`` are
inner nets, so the bench writes a copy of the extracted netlist with them
added to the ports of ``sampler_array`` and changes nothing else. The tie's
pole lies near 0.26 kHz on C1, well below the span. Without a noiseless tie
the leakage conductance of a held node, a few pS at the hot corners, walks it
by kT/C1 below about 1 Hz, and that would be counted as noise.

The stage-1 parts reach the outputs through the followers' gains, 0.996 at
tt. Stage 2 passes them at unity, since nothing draws DC current from its
hold node. The output noise of the channel is the root of the sum of the four
variances. That sum takes the two stage-2 sides as independent, but the
master mirror's noise reaches both loads through ``vbp`` and cancels in part
between them. In a scratch run of the stage-2 deck at tt and 1.65 V on the
extraction of 28528e5, ``.noise`` at ``v(outs[0], outr[0])`` read 287.8 uV
against 291.0 uV for the sum of the two sides, so the figure reads about 1 %
high. The bench runs at the ends and the middle of the span, 1.25, 1.65 and
2.05 V on ``vin``, and prints the level of the largest output.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``output_uvrms``
     - The differential output noise of channel 0, worst over the three
       levels, judged against the 300 uVrms stretch row
   * - ``stage1_signal_uvrms``, ``stage1_reference_uvrms``
     - The noise of ``h1s[0]`` and ``h1r[0]`` times each follower's gain, at
       the worst level
   * - ``stage2_signal_uvrms``, ``stage2_reference_uvrms``
     - The noise of ``outs[0]`` and ``outr[0]``, at the worst level
   * - ``span_low_khz``, ``span_high_ghz``
     - The span integrated, 10 kHz to 10 GHz
   * - ``widened_percent``
     - How much ``output_uvrms`` grows when the span is widened to 1 kHz to
       100 GHz, worst over the levels. The project's row ``noise_span`` holds
       it below 1 %

The span was chosen so that a span ten times wider at each end moves the
output noise by less than 1 %. The top is 10 GHz because above it the kit's
models give every hold node a density that falls more slowly than any pole of
the circuit, the floor that the design comparison's noise integral also stops
short of. A single pole at 26 MHz, the stage-1 switch on C1 (the corner of
``h1s[0]``'s density in a scratch run at tt and 1.65 V), leaves about 0.16 %
of its variance above 10 GHz. The bottom is 10 kHz because the followers'
flicker noise rises a little faster than 1/f, so an integral that reaches
lower never settles. A component below 10 kHz moves a held value
by the same amount over a dozen codewords or more, and the decoder cannot tell
it from an offset of the channel, which the datasheet gives apart. In scratch
runs of the bench's decks at 2.05 V on the extraction of 28528e5, taking the
bottom down to 1 Hz added 3.2 % to the output noise at tt and 3.6 % at
ss_cold.

At today's sizes the span no longer meets its row everywhere. In the
``signoff run`` of the stage-2 acquisition issue ``widened_percent`` read
0.94 to 1.06 %, over 1 % at ss_cold, ss_hot, ff_cold and sf_cold, and the
row ``noise_span`` is open. Scratch runs of the bench on the same extraction
widened one end at a time. At ss_cold the output read 266.382 uVrms at the
chosen span, 267.852 uVrms with the bottom at 1 kHz and 267.733 uVrms with
the top at 100 GHz, 0.55 % and 0.51 % more. At tt it read 314.336, 315.868
and 315.948 uVrms, 0.49 % and 0.51 % more. Each end adds about half a per
cent, so ``output_uvrms`` is good to about 1 %.

The table gives the noise at every corner from the ``signoff run`` of the
stage-2 acquisition issue, in uVrms. The stretch row is met at ss_cold,
ff_cold and sf_cold and missed at the other four corners. The worst level is
2.05 V at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output
     - Stage 1, signal
     - Stage 1, reference
     - Stage 2, signal
     - Stage 2, reference
     - Widening
   * - tt
     - 314.3
     - 82.4
     - 82.3
     - 205.1
     - 207.8
     - 0.9976 %
   * - ss_cold
     - 266.4
     - 69.3
     - 69.1
     - 173.6
     - 176.7
     - 1.0562 %
   * - ss_hot
     - 331.6
     - 85.9
     - 85.9
     - 215.9
     - 220.5
     - 1.0416 %
   * - ff_cold
     - 288.3
     - 76.5
     - 76.2
     - 188.4
     - 189.5
     - 1.0001 %
   * - ff_hot
     - 359.0
     - 94.9
     - 94.6
     - 234.3
     - 236.7
     - 0.9415 %
   * - sf_cold
     - 276.6
     - 72.6
     - 72.4
     - 180.9
     - 182.5
     - 1.0131 %
   * - fs_hot
     - 344.6
     - 90.1
     - 89.9
     - 224.4
     - 228.4
     - 0.9999 %

Stage 2 gives about 86 % of the variance at every corner. Its node holds C2
and the 20 fF load, about 120 fF against the 600 fF of C1, and the follower
adds its own noise to the switch's. How far the design must move to meet the
row is the study of ``doc/sizing.rst``.

``make noise-check`` sets the bench against hand figures at one point,
channel 0 at tt and 1.65 V, and records them in ``data/noise_check.toml``.
The figures here are those of its run on 28528e5. C1 is summed from the
extraction: the MIM on ``h1s[0]`` gives 600.01 fF of area and 3.27 fF of
perimeter at the kit's figures, and the wiring on the node 11.89 fF,
615.16 fF in all, whose kT/C is 82.08 uV. The bench reads 82.82 uV at the
node, 0.9 % above it, against a tolerance of 10 %. The switches' junctions
and the follower's gate, which the sum leaves out, add a few femtofarads
more. The stage-2 parts read 203.71 and 207.80 uV against the sizer's 220.01
and 227.83 uV without its margin, ratios of 0.926 and 0.912. They must lie
between 1/1.15 of the prediction, the tolerance of the stage-2 noise in
``data/accuracy.toml``, and 1.05 times it, the sizer's noise margin. The
schematic of that comparison read 0.969 on the signal side at tt, and the
extraction adds the wiring of ``outs`` to C2.

On the extraction of the signoff run, a scratch run at 40 points a decade and
vntol 0.1 uV moved ``output_uvrms`` by 0.064 uV at tt and 0.073 uV at
ff_hot, so the figure is good to about 0.1 uV. ``tests/python/test_noise.py``
runs the bench on an array of ideal switches, resistors and capacitors,
``tests/cases/noise_ideal_array.spice``, where every part is kT/C, and finds
each within 0.2 %.

Simulator settings
------------------

Every array bench runs at reltol 1e-5, vntol 1 uV, gear integration and a
maximum step of 1.9 ns, set once in ``SIMULATION`` of
``benches/array/harness.py``. Droop must resolve a few tens of microvolts
over 16 us, so the settings were chosen by a convergence study on the
extracted array (``make convergence``, ``benches/array/convergence.py``).
Every bench ran at tt and at ff_hot, and the start-up bench at its own
corners, tt and ss_cold. Each ran at the chosen settings and again with one
of them tightened: reltol and vntol ten times smaller, trapezoidal
integration in place of gear, and half the step. The settings hold when no
figure moves by more than 0.02 mV, 2 % of a current or 0.1 frame.

Before the study the benches ran at ngspice's defaults (reltol 1e-3,
trapezoidal integration) with the same step. At mid-rail that reltol allows
about 1.6 mV per step, and the last step halving moved ``pedestal_mv`` from
0.574 to 0.668 mV and ``inl_mv`` from 0.312 to 0.214 mV at tt.

The table gives each figure at the chosen settings, how far each tightening
moved it, and its value at the old settings. It is the run of
``make convergence`` recorded in ``data/convergence.toml``, on the array as
``signoff sim`` extracted it from the layout of the stage-2 acquisition
issue, with seven runs at once. The largest move was 0.0078 mV, of
``crosstalk_mv`` at ff_hot with trapezoidal integration, and the other
tightenings moved it by at most 0.0045 mV, so the figure is good to about
0.01 mV. The second droop run moved by at most 0.0008 mV at tt and 0.0011 mV
at ff_hot. The old settings read ``inl_mv`` 0.187 mV high at tt and 0.205 mV
high at ff_hot.

.. include:: convergence_table.rst

Every figure of the acquisition bench moved by at most 0.0001 mV, its count of
unsettled stage-2 nodes stayed at zero, and the start-up's ``last_move_mv``
moved by at most 0.0047 mV, which the record holds with the rest.

A transfer run at tt with nothing else running took 23.0 s at the old
settings and 28.4 s at the chosen ones, with three frames (before the
transfer bench had five). In the study of the stage-2 acquisition issue, with
seven runs at once, the chosen settings took 10 to 91 s a run against 8 to
63 s at the old ones, and halving the step made each run 1.6 to 2.1 times as
long.

``tests/python/test_array_bench.py`` runs every bench of
``signoff/sampler.toml`` on its ideal array and fails when a deck it writes
lacks the settings, or when ``SIMULATION`` differs from the settings that
``data/convergence.toml`` records as converged.

Run time
--------

A whole ``signoff run`` is timed on two cores (``taskset -c 0,1``) when a
bench lands, as finding R9 asks (V8). With the acquisition bench reading
both stages, on the re-sized array, it took 37 min 4 s on 561e2ad, against
the 45 minutes that the plan allows. The spec check took 24 min 33 s, the
faults 12 min 30 s and DRC, LVS and extraction 59 s. The run went on a clean
clone while CI ran on the other six cores for its first 17 minutes. Of the
spec check's simulation time, as the benches print it, the transfer bench
took 1954 s for 47 runs of five frames, about 42 s each, the droop bench
391 s, the start-up bench 176 s, the supply bench 76 s and the noise bench
43 s. The acquisition bench prints no time. Each of the two entries of the
droop bench's fault simulates the seven corners again.

In the timed run of the noise issue, on 9640ca1, the whole run took
42 min 53 s, the spec check 30 min 34 s and the faults 11 min 55 s, with
the transfer bench at about 56 s a run. In the timed run of the droop issue,
before the transfer bench had five frames, the whole run took 37 min 40 s,
the spec check 21 min 46 s and the faults 15 min 52 s.

As built
--------

Some details of the built benches go beyond the definitions above. Every
hold node that a bench presets is checked at the start of its run, and a node
more than 1 mV from its preset fails the bench, because ngspice drops every
``.ic`` when it falls back on a transient operating point.

.. list-table::
   :header-rows: 1

   * - Bench
     - Detail
   * - all
     - The simulator settings are those of the study above. The 1.9 ns step
       lies off the stimulus's 5 ns grid. At 2 ns the time points fell on it
       and ngspice stopped with "Timestep too small" at four corners.
       ``rshunt=1e15`` joins ``gmin=1e-15`` in every run, so that the select
       nets which a layout fault leaves open have a path to ground.
   * - acquisition
     - Two frames of 1.5 V steps between 0.9 V and 2.4 V, every channel
       stepping up once and down once within its own select, and every
       ``outs`` with it on each transfer. The two frames run once with
       neighbouring channels at opposite ends, so that ``vin`` steps at
       almost every slot, and once with every channel at the same end, so
       that all sixteen followers disturb their shared bias together. Stage
       2 starts where a transfer of the stage-1 presets would leave it,
       taken from a first run of 10 ns, so that channel 7 carries stage 2
       across the span as in use. Each ``h1s`` is read against ``vin``, and
       each ``outs`` and ``outr`` against its value at the end of a run in
       which that ``sel[7]`` stays high for 4 us. A node whose value there still moves by more
       than 0.01 mV over the last 100 ns is counted in
       ``stage2_unsettled``, which the project's row
       ``acquisition_settled`` holds at zero, since its error is then only
       a lower bound. ``error_mv`` is the worst of both stages, and each
       stage's worst is printed as ``stage1_error_mv`` and
       ``stage2_error_mv``, and each channel's as ``stage1_error_mv_chK``
       and ``stage2_error_mv_chK``.
   * - transfer, supply
     - The stage-1 hold nodes are preset with stage 2, from the same
       operating point, because with every select low ngspice found no
       operating point for the extracted array.
   * - start-up
     - Ten frames at mid-span from discharged hold nodes. The project's row
       ``startup_frames`` in ``signoff/sampler.toml`` holds it to the sizer's
       limit of 8 frames at tt and ss_cold, the corners that review D4 names.
   * - droop
     - The first run loads the even channels at +400 mV and the odd ones at
       -400 mV, and ``vin`` stays at -400 mV from slot 7 on, so the even
       channels hold 0.8 V away from their input. The second run loads
       -400 mV, transfers it, and loads +400 mV on ``sel[0]`` to ``sel[6]``
       in the next frame, while ``sel[7]`` stays low. Each channel's hold
       nodes are preset at its own level of the first frame, from operating
       points at both ends of the span, so that no window carries a
       transfer's own move. With every channel preset at one end, an even
       channel's stage 2 rose 0.8 V in the transfer and pulled the held
       ``h1s`` of its follower 7.3 mV down through the gate at tt, in a run
       of the first draft of the bench. The pull had gone within 400 ns,
       before ``sel[7]`` falls, so it belongs to the transfer bench.
       The runs last 23.8 us, to the end of the stage-2 windows. The
       project's row ``droop_feedthrough`` holds ``feedthrough_mv`` alone to
       the droop row's 0.5 mV, so that the ``feedthrough_wire`` fault is also
       judged on the second run apart from the first.
