Sizer rules
===========

The sizer is built in the plan's step 3 ("slate-sampler architecture",
section Sizer). It keeps the plan's method, an exhaustive search that returns
the least supply current meeting every binding row by equation with margin,
and adds the rule below. The case and the review behind it are S1 and V2 of
``doc/design_review.rst``.

Full-span transfer
------------------

A channel can go from -400 mV to +400 mV between two codewords, so the
stage-1 follower must carry its stage-2 node up by 0.8 V within the 400 ns of
``sel[7]``. The rising edge is slew-limited, because the follower turns off
and only its load current charges the node. The sizer therefore requires, at
every corner, that ``slate equations`` gives a follower settling time for a
0.8 V rising step to 0.2 mV shorter than 400 ns, after the follower's margin.

Three things decide whether the rule is real.

- The capacitance is the whole node: C2 at the corner's MIM (1.1 times the
  typical at wcs), the 20 fF output load, the wiring, and the capacitance on
  ``f1s`` itself, about 12 fF at the starting sizes.
- The worst corner is ss at 85 C, not ss at -40 C. The slew phase is alike at
  both, but the follower's gm falls with temperature, so the linear tail is
  longer when hot.
- The margin is a setting in ``data/spec.toml`` and is at least the ratio of
  simulated to predicted settling time in ``data/accuracy.toml``, measured at
  ss at 85 C with the wcs MIM.

The starting sizes only just meet this rule. ``make cases`` closes a stage-2
switch onto a node 0.8 V below the follower's new output and leaves 0.163 mV
at the read instant at ss at 85 C with 10 fF of wiring, against 0.022 mV at
tt (case S1). That is no room for the follower's margin, and the design
review saw the same corner fail in its own decks (V2). The sizer will
therefore choose more follower current than the plan's 550 nA, which leaves
less of the 12 uA budget for a larger C2 against the pedestal row.

Without this rule a least-current search drifts towards a follower that only
just settles the smaller steps that the benches used to apply.

Stage-2 step and reference scale
--------------------------------

The stage-2 hold step is taken as the array makes it, with the stage-1
follower driving the switch (findings D2 and D4 of "Design review of the
architecture"). ``slate equations`` gives the switch's injection and the
dummy's absorption with split fractions measured at tt for n = 1, 2 and 4
(``data/stage2_split.toml``), and ``data/accuracy.toml`` gives the ratio of
each term at every corner. The sizer keeps a margin on each term of at least
its ``least_margin``. The differential step that remains with the dummy is
not a ratio. The sizer budgets it in millivolts from ``[[stage2_budget]]``,
the largest simulated step over every corner at each n.

The fractions were measured at the starting sizes. They follow the
follower's output impedance, C2 and the switch, so a sizing far from the
starting one moves them. The schematic check of the sizer's choice on
channels 0 and 7 is where a fraction that no longer holds shows up, and
``make split`` and ``make accuracy`` are run again on the chosen sizing.

A larger n saves current but slows start-up. ``slate equations`` gives the
frames from discharged hold nodes until every output is within 1 mV, and the
sizer caps n by a start-up limit in its settings, stated with its reason.
