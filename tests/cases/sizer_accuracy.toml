# Measured accuracy in the form of data/accuracy.toml for the sizer's tests, with round
# numbers. The differential steps are 0.2 mV at -400 mV and -0.1 mV at +400 mV at n = 1,
# and grow by 0.3 mV with each doubling of n.

command = "python -m benches.design.compare"
simulator = "fixture"

[[figure]]
name = "ron_c"
least_margin = 0.8

[[figure]]
name = "pedestal_stage1"
least_margin = 1.1

[[figure]]
name = "pedestal_stage2"
least_margin = 1.0

[[figure]]
name = "leakage"
least_margin = 1.0

[[figure]]
name = "droop"
least_margin = 1.0

[[figure]]
name = "ktc_stage1"
least_margin = 1.0

[[figure]]
name = "ktc_stage2"
least_margin = 1.0

[[figure]]
name = "noise_stage2"
least_margin = 1.02

[[figure]]
name = "follower_vsg"
least_margin = 1.0

[[figure]]
name = "follower_gm"
least_margin = 1.2

[[figure]]
name = "follower_slew"
least_margin = 1.1

[[figure]]
name = "follower_tau"
least_margin = 1.1

[[figure]]
name = "follower_settle"
least_margin = 1.05

[[figure]]
name = "paper_ron_c"
least_margin = 0.9

[[figure]]
name = "stage2_injection"
least_margin = 1.15

[[figure]]
name = "stage2_absorption"
least_margin = 1.05

[[figure]]
name = "startup_rise"
least_margin = 0.9

[[stage2_differential]]
corner = "tt"
n = 1
dummy = true
simulated_minus_mv = 0.2
simulated_plus_mv = -0.1
predicted_minus_mv = 0.0
predicted_plus_mv = 0.0

[[stage2_differential]]
corner = "tt"
n = 1
dummy = false
simulated_minus_mv = -1.7
simulated_plus_mv = 1.7
predicted_minus_mv = 0.0
predicted_plus_mv = 0.0

[[stage2_differential]]
corner = "tt"
n = 2
dummy = true
simulated_minus_mv = -0.1
simulated_plus_mv = -0.4
predicted_minus_mv = 0.0
predicted_plus_mv = 0.0

[[stage2_differential]]
corner = "tt"
n = 2
dummy = false
simulated_minus_mv = -1.7
simulated_plus_mv = 1.7
predicted_minus_mv = 0.0
predicted_plus_mv = 0.0

[[stage2_differential]]
corner = "tt"
n = 4
dummy = true
simulated_minus_mv = -0.4
simulated_plus_mv = -0.7
predicted_minus_mv = 0.0
predicted_plus_mv = 0.0

[[stage2_differential]]
corner = "tt"
n = 4
dummy = false
simulated_minus_mv = -1.7
simulated_plus_mv = 1.7
predicted_minus_mv = 0.0
predicted_plus_mv = 0.0

[[stage2_differential]]
corner = "ff_cold"
n = 1
dummy = true
simulated_minus_mv = 0.2
simulated_plus_mv = -0.1
predicted_minus_mv = 0.0
predicted_plus_mv = 0.0

[[stage2_differential]]
corner = "ff_cold"
n = 1
dummy = false
simulated_minus_mv = -1.7
simulated_plus_mv = 1.7
predicted_minus_mv = 0.0
predicted_plus_mv = 0.0

[[stage2_differential]]
corner = "ff_cold"
n = 2
dummy = true
simulated_minus_mv = -0.1
simulated_plus_mv = -0.4
predicted_minus_mv = 0.0
predicted_plus_mv = 0.0

[[stage2_differential]]
corner = "ff_cold"
n = 2
dummy = false
simulated_minus_mv = -1.7
simulated_plus_mv = 1.7
predicted_minus_mv = 0.0
predicted_plus_mv = 0.0

[[stage2_differential]]
corner = "ff_cold"
n = 4
dummy = true
simulated_minus_mv = -0.4
simulated_plus_mv = -0.7
predicted_minus_mv = 0.0
predicted_plus_mv = 0.0

[[stage2_differential]]
corner = "ff_cold"
n = 4
dummy = false
simulated_minus_mv = -1.7
simulated_plus_mv = 1.7
predicted_minus_mv = 0.0
predicted_plus_mv = 0.0

[driven_bias.tt]
current_na = 540.0

[driven_bias.ff_cold]
current_na = 570.0

[sizing]
stage2_switch_w = 0.3
stage2_switch_l = 0.4
dummy_w = 0.3
dummy_l = 0.4
c2_ff = 120.0
load_ff = 20.0
ibias_na = 200.0
mirror_ratio = 3.0
