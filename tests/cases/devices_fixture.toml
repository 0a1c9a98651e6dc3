# Made-up device figures in the shape of data/devices.toml, with round numbers so that
# the equations tests can check each figure against plain arithmetic. They are not the
# kit's figures. The sizes
# are those of tests/cases/equations_sizing.toml and of the paper's 1.8/0.6 um switches.

kit = "ihp-sg13g2"
simulator = "fixture"
vsb = [0.0, 1.0, 2.0, 2.5]
hold = [0.9, 1.5, 2.4]
far = [0.9, 2.4]

[[corner]]
name = "tt"
process = "tt"
cap = "cap_typ"
temp = 27.0
vdd = 3.3
mim_ff_per_um2 = 1.5

[[corner.device]]
role = "switch_n"
model = "sg13_hv_nmos"
w = 0.3
l = 0.45
cox_ff_per_um2 = 4.0
ucox_ua_per_v2 = 100.0
vt = [0.60, 0.80, 0.96, 1.02]
slope_factor = 1.3
cov_ff_per_um = 0.4
cj_ff = [0.5, 0.44, 0.35]
leak_fa = [[0.1, -2.0], [1.5, -1.0], [3.0, 0.1]]

[[corner.device]]
role = "switch_p"
model = "sg13_hv_pmos"
w = 0.3
l = 0.4
cox_ff_per_um2 = 4.0
ucox_ua_per_v2 = 40.0
vt = [0.70, 0.86, 1.00, 1.06]
slope_factor = 1.4
cov_ff_per_um = 0.2
cj_ff = [0.6, 0.54, 0.42]
leak_fa = [[0.1, -4.0], [2.0, -1.5], [5.0, 0.1]]

[[corner.device]]
role = "follower"
model = "sg13_hv_pmos"
w = 4.0
l = 1.0
cox_ff_per_um2 = 4.0
ucox_ua_per_v2 = 40.0
vt = [0.70, 0.86, 1.00, 1.06]
slope_factor = 1.4
cov_ff_per_um = 0.2
cj_ff = [8.0, 7.2, 5.6]
leak_fa = [[1.0, -40.0], [20.0, -15.0], [50.0, 1.0]]

[[corner.device]]
role = "load"
model = "sg13_hv_pmos"
w = 3.0
l = 4.0
cox_ff_per_um2 = 4.0
ucox_ua_per_v2 = 40.0
vt = [0.70, 0.86, 1.00, 1.06]
slope_factor = 1.4
cov_ff_per_um = 0.2
cj_ff = [6.0, 5.4, 4.2]
leak_fa = [[1.0, -30.0], [15.0, -11.0], [40.0, 1.0]]

[[corner.device]]
role = "stage2_switch"
model = "sg13_hv_pmos"
w = 0.3
l = 0.4
cox_ff_per_um2 = 4.0
ucox_ua_per_v2 = 40.0
vt = [0.70, 0.86, 1.00, 1.06]
slope_factor = 1.4
cov_ff_per_um = 0.2
cj_ff = [0.6, 0.54, 0.42]
leak_fa = [[0.1, -4.0], [2.0, -1.5], [5.0, 0.1]]

[[corner.device]]
role = "paper_n"
model = "sg13_hv_nmos"
w = 1.8
l = 0.6
cox_ff_per_um2 = 4.0
ucox_ua_per_v2 = 100.0
vt = [0.60, 0.80, 0.96, 1.02]
slope_factor = 1.3
cov_ff_per_um = 0.4
cj_ff = [3.0, 2.64, 2.1]
leak_fa = [[0.6, -12.0], [9.0, -6.0], [18.0, 0.6]]

[[corner.device]]
role = "paper_p"
model = "sg13_hv_pmos"
w = 1.8
l = 0.6
cox_ff_per_um2 = 4.0
ucox_ua_per_v2 = 40.0
vt = [0.70, 0.86, 1.00, 1.06]
slope_factor = 1.4
cov_ff_per_um = 0.2
cj_ff = [3.6, 3.24, 2.52]
leak_fa = [[0.6, -24.0], [12.0, -9.0], [30.0, 0.6]]

[[corner]]
name = "ff_cold"
process = "ff"
cap = "cap_bcs"
temp = -40.0
vdd = 3.3
mim_ff_per_um2 = 1.35

[[corner.device]]
role = "switch_n"
model = "sg13_hv_nmos"
w = 0.3
l = 0.45
cox_ff_per_um2 = 4.0
ucox_ua_per_v2 = 150.0
vt = [0.50, 0.70, 0.86, 0.92]
slope_factor = 1.3
cov_ff_per_um = 0.4
cj_ff = [0.5, 0.44, 0.35]
leak_fa = [[1.0, -200.0], [150.0, -100.0], [300.0, 1.0]]

[[corner.device]]
role = "switch_p"
model = "sg13_hv_pmos"
w = 0.3
l = 0.4
cox_ff_per_um2 = 4.0
ucox_ua_per_v2 = 60.0
vt = [0.60, 0.76, 0.90, 0.96]
slope_factor = 1.4
cov_ff_per_um = 0.2
cj_ff = [0.6, 0.54, 0.42]
leak_fa = [[1.0, -400.0], [200.0, -150.0], [500.0, 1.0]]

[[corner.device]]
role = "follower"
model = "sg13_hv_pmos"
w = 4.0
l = 1.0
cox_ff_per_um2 = 4.0
ucox_ua_per_v2 = 60.0
vt = [0.60, 0.76, 0.90, 0.96]
slope_factor = 1.4
cov_ff_per_um = 0.2
cj_ff = [8.0, 7.2, 5.6]
leak_fa = [[10.0, -400.0], [200.0, -150.0], [500.0, 10.0]]

[[corner.device]]
role = "load"
model = "sg13_hv_pmos"
w = 3.0
l = 4.0
cox_ff_per_um2 = 4.0
ucox_ua_per_v2 = 60.0
vt = [0.60, 0.76, 0.90, 0.96]
slope_factor = 1.4
cov_ff_per_um = 0.2
cj_ff = [6.0, 5.4, 4.2]
leak_fa = [[10.0, -300.0], [150.0, -110.0], [400.0, 10.0]]

[[corner.device]]
role = "stage2_switch"
model = "sg13_hv_pmos"
w = 0.3
l = 0.4
cox_ff_per_um2 = 4.0
ucox_ua_per_v2 = 60.0
vt = [0.60, 0.76, 0.90, 0.96]
slope_factor = 1.4
cov_ff_per_um = 0.2
cj_ff = [0.6, 0.54, 0.42]
leak_fa = [[1.0, -400.0], [200.0, -150.0], [500.0, 1.0]]

[[corner.device]]
role = "paper_n"
model = "sg13_hv_nmos"
w = 1.8
l = 0.6
cox_ff_per_um2 = 4.0
ucox_ua_per_v2 = 150.0
vt = [0.50, 0.70, 0.86, 0.92]
slope_factor = 1.3
cov_ff_per_um = 0.4
cj_ff = [3.0, 2.64, 2.1]
leak_fa = [[6.0, -1200.0], [900.0, -600.0], [1800.0, 6.0]]

[[corner.device]]
role = "paper_p"
model = "sg13_hv_pmos"
w = 1.8
l = 0.6
cox_ff_per_um2 = 4.0
ucox_ua_per_v2 = 60.0
vt = [0.60, 0.76, 0.90, 0.96]
slope_factor = 1.4
cov_ff_per_um = 0.2
cj_ff = [3.6, 3.24, 2.52]
leak_fa = [[6.0, -2400.0], [1200.0, -900.0], [3000.0, 6.0]]
