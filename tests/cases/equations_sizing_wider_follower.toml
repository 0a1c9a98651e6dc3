# A legal sizing whose follower is wider than the one tests/cases/devices_fixture.toml
# was measured at, for the equations tests.

[switch]
nmos_w = 0.3
nmos_l = 0.45
pmos_w = 0.3
pmos_l = 0.4

[hold]
c1_ff = 200.0

[follower]
w = 5.0
l = 1.0

[load]
w = 3.0
l = 4.0

[stage2]
switch_w = 0.3
switch_l = 0.4
dummy_w = 0.3
dummy_l = 0.4
c2_ff = 60.0
load_ff = 20.0

[bias]
ibias_na = 200.0
mirror_ratio = 3.0
reference_scale = 1
