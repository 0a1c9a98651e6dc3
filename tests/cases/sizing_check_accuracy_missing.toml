# An accuracy file without the follower's settling figure.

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
