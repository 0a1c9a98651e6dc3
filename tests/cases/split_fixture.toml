# Split fractions for the equations tests, chosen so that hand calculations stay short.

command = "python -m benches.design.stage2"
simulator = "ngspice-45"
corner = "tt"
vin = 1.65

[[scale]]
n = 1
switch_fraction = 0.75
dummy_fraction = 0.9

[[scale]]
n = 2
switch_fraction = 0.85
dummy_fraction = 0.9

[[scale]]
n = 4
switch_fraction = 0.9
dummy_fraction = 0.9
