# The three [[figure]] rows of an accuracy file that the sizing check reads.

command = "python -m benches.design.compare"
simulator = "ngspice-45"

[[figure]]
name = "ron_c"
tolerance = 2.0
worst_ratio = 0.73

[[figure]]
name = "follower_slew"
tolerance = 1.25
worst_ratio = 0.92

[[figure]]
name = "follower_settle"
tolerance = 1.25
worst_ratio = 1.05
