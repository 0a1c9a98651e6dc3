# Sizer settings for the tests, on the sizes of tests/cases/devices_fixture.toml. Only
# the capacitors, the mirror ratio and the reference scale vary.

[fixed]
ibias_na = 200.0
load_ff = 20.0

[grid]
nmos_w = [0.3]
nmos_l = [0.45]
pmos_w = [0.3]
pmos_l = [0.4]
c1_ff = [150.0, 200.0]
stage2_switch_w = [0.3]
stage2_switch_l = [0.4]
dummy_w = [0.3]
dummy_l = [0.4]
c2_ff = [40.0, 60.0]
follower_w = [4.0]
follower_l = [1.0]
load_w = [3.0]
load_l = [4.0]
mirror_ratio = [2.0, 3.0]
reference_scale = [1, 2, 4]

[margin]
ron_c = 1.25
pedestal_stage1 = 1.25
stage2_step = 1.3
droop = 1.25
follower_settle = 1.05
startup = 1.0
noise = 1.05

[droop]
feedthrough_mv = 0.3

[startup]
frame_limit = 8

[node]
wiring_ff = 0.0
follower_ff = 0.0
well_ff = 0.0

[inl]
follower_mv = 0.2

[noise]
gamma = 0.667

[headroom]
load_v = 0.1
