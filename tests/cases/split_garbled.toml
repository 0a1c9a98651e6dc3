# Split fractions whose second scale lost its closing bracket and a value.

command = "python -m benches.design.stage2"
simulator = "ngspice-45"
corner = "tt"
vin = 1.65

[[scale]]
n = 1
switch_fraction = 0.75
dummy_fraction = 0.9

[[scale
n = 2
switch_fraction =
dummy_fraction = 0.9
