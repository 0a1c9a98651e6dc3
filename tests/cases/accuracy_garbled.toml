# An accuracy file cut off in the middle of a figure.

command = "python -m benches.design.compare"

[[figure]]
name = "ron_c"
least_margin = 
