Sizer rules
===========

The sizer is built in the plan's step 3 ("slate-sampler architecture",
section Sizer). It keeps the plan's method, an exhaustive search that returns
the least supply current meeting every binding row by equation with margin,
and adds the rule below.

Full-span transfer
------------------

A channel can go from -400 mV to +400 mV between two codewords, so the
stage-1 follower must carry its stage-2 node up by 0.8 V within the 400 ns of
``sel[7]``. The rising edge is slew-limited, because the follower turns off
and only its load current charges the stage-2 capacitance (C2, the output
load and the wiring). The sizer therefore requires, at every corner, that
``slate equations`` gives a follower settling time for a 0.8 V rising step to
0.2 mV shorter than 400 ns, after the follower's margin from
``data/accuracy.toml``.

Without this rule a least-current search drifts towards a follower that only
just settles the smaller steps that the benches used to apply (case S1 of
``doc/design_review.rst``).
