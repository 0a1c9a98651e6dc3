# Made-up device figures in the shape of data/devices.toml, with round numbers so that
# the equations tests can check each figure against plain arithmetic. They are not the
# kit's figures. The sizes are those of tests/cases/equations_sizing.toml and of the
# paper's 1.8/0.6 um switches. Each leakage is k (hold - far) + j fA, with k and j of the
# device's role, times 100 at ff_cold.

kit = "ihp-sg13g2"
simulator = "fixture"
vsb = [0.0, 1.0, 2.0, 2.5]
hold = [1.25, 1.65, 2.0, 2.05, 2.4, 2.8]
far = [0.9, 1.25, 1.65, 2.0, 2.05, 2.4, 2.8]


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
cj_ff = [0.465, 0.425, 0.39, 0.385, 0.35, 0.31]
leak_fa = [[0.8, 0.1, -0.7, -1.4, -1.5, -2.2, -3.0], [1.6, 0.9, 0.1, -0.6, -0.7, -1.4, -2.2], [2.3, 1.6, 0.8, 0.1, 0.0, -0.7, -1.5], [2.4, 1.7, 0.9, 0.2, 0.1, -0.6, -1.4], [3.1, 2.4, 1.6, 0.9, 0.8, 0.1, -0.7], [3.9, 3.2, 2.4, 1.7, 1.6, 0.9, 0.1]]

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
cj_ff = [0.565, 0.52, 0.47333, 0.46667, 0.42, 0.36667]
leak_fa = [[1.25, 0.2, -1.0, -2.05, -2.2, -3.25, -4.45], [2.45, 1.4, 0.2, -0.85, -1.0, -2.05, -3.25], [3.5, 2.45, 1.25, 0.2, 0.05, -1.0, -2.2], [3.65, 2.6, 1.4, 0.35, 0.2, -0.85, -2.05], [4.7, 3.65, 2.45, 1.4, 1.25, 0.2, -1.0], [5.9, 4.85, 3.65, 2.6, 2.45, 1.4, 0.2]]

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
cj_ff = [7.53333, 6.93333, 6.31111, 6.22222, 5.6, 4.88889]
leak_fa = [[11.5, 1.0, -11.0, -21.5, -23.0, -33.5, -45.5], [23.5, 13.0, 1.0, -9.5, -11.0, -21.5, -33.5], [34.0, 23.5, 11.5, 1.0, -0.5, -11.0, -23.0], [35.5, 25.0, 13.0, 2.5, 1.0, -9.5, -21.5], [46.0, 35.5, 23.5, 13.0, 11.5, 1.0, -11.0], [58.0, 47.5, 35.5, 25.0, 23.5, 13.0, 1.0]]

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
cj_ff = [5.65, 5.2, 4.73333, 4.66667, 4.2, 3.66667]
leak_fa = [[8.0, 1.0, -7.0, -14.0, -15.0, -22.0, -30.0], [16.0, 9.0, 1.0, -6.0, -7.0, -14.0, -22.0], [23.0, 16.0, 8.0, 1.0, 0.0, -7.0, -15.0], [24.0, 17.0, 9.0, 2.0, 1.0, -6.0, -14.0], [31.0, 24.0, 16.0, 9.0, 8.0, 1.0, -7.0], [39.0, 32.0, 24.0, 17.0, 16.0, 9.0, 1.0]]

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
cj_ff = [0.565, 0.52, 0.47333, 0.46667, 0.42, 0.36667]
leak_fa = [[1.25, 0.2, -1.0, -2.05, -2.2, -3.25, -4.45], [2.45, 1.4, 0.2, -0.85, -1.0, -2.05, -3.25], [3.5, 2.45, 1.25, 0.2, 0.05, -1.0, -2.2], [3.65, 2.6, 1.4, 0.35, 0.2, -0.85, -2.05], [4.7, 3.65, 2.45, 1.4, 1.25, 0.2, -1.0], [5.9, 4.85, 3.65, 2.6, 2.45, 1.4, 0.2]]

[[corner.device]]
role = "stage2_dummy"
model = "sg13_hv_pmos"
w = 0.3
l = 0.4
cox_ff_per_um2 = 4.0
ucox_ua_per_v2 = 40.0
vt = [0.70, 0.86, 1.00, 1.06]
slope_factor = 1.4
cov_ff_per_um = 0.2
cj_ff = [0.565, 0.52, 0.47333, 0.46667, 0.42, 0.36667]
leak_fa = [[1.25, 0.2, -1.0, -2.05, -2.2, -3.25, -4.45], [2.45, 1.4, 0.2, -0.85, -1.0, -2.05, -3.25], [3.5, 2.45, 1.25, 0.2, 0.05, -1.0, -2.2], [3.65, 2.6, 1.4, 0.35, 0.2, -0.85, -2.05], [4.7, 3.65, 2.45, 1.4, 1.25, 0.2, -1.0], [5.9, 4.85, 3.65, 2.6, 2.45, 1.4, 0.2]]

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
cj_ff = [2.79, 2.55, 2.34, 2.31, 2.1, 1.86]
leak_fa = [[4.0, 0.5, -3.5, -7.0, -7.5, -11.0, -15.0], [8.0, 4.5, 0.5, -3.0, -3.5, -7.0, -11.0], [11.5, 8.0, 4.0, 0.5, 0.0, -3.5, -7.5], [12.0, 8.5, 4.5, 1.0, 0.5, -3.0, -7.0], [15.5, 12.0, 8.0, 4.5, 4.0, 0.5, -3.5], [19.5, 16.0, 12.0, 8.5, 8.0, 4.5, 0.5]]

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
cj_ff = [3.39, 3.12, 2.84, 2.8, 2.52, 2.2]
leak_fa = [[7.5, 0.5, -7.5, -14.5, -15.5, -22.5, -30.5], [15.5, 8.5, 0.5, -6.5, -7.5, -14.5, -22.5], [22.5, 15.5, 7.5, 0.5, -0.5, -7.5, -15.5], [23.5, 16.5, 8.5, 1.5, 0.5, -6.5, -14.5], [30.5, 23.5, 15.5, 8.5, 7.5, 0.5, -7.5], [38.5, 31.5, 23.5, 16.5, 15.5, 8.5, 0.5]]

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
cj_ff = [0.465, 0.425, 0.39, 0.385, 0.35, 0.31]
leak_fa = [[80.0, 10.0, -70.0, -140.0, -150.0, -220.0, -300.0], [160.0, 90.0, 10.0, -60.0, -70.0, -140.0, -220.0], [230.0, 160.0, 80.0, 10.0, 0.0, -70.0, -150.0], [240.0, 170.0, 90.0, 20.0, 10.0, -60.0, -140.0], [310.0, 240.0, 160.0, 90.0, 80.0, 10.0, -70.0], [390.0, 320.0, 240.0, 170.0, 160.0, 90.0, 10.0]]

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
cj_ff = [0.565, 0.52, 0.47333, 0.46667, 0.42, 0.36667]
leak_fa = [[125.0, 20.0, -100.0, -205.0, -220.0, -325.0, -445.0], [245.0, 140.0, 20.0, -85.0, -100.0, -205.0, -325.0], [350.0, 245.0, 125.0, 20.0, 5.0, -100.0, -220.0], [365.0, 260.0, 140.0, 35.0, 20.0, -85.0, -205.0], [470.0, 365.0, 245.0, 140.0, 125.0, 20.0, -100.0], [590.0, 485.0, 365.0, 260.0, 245.0, 140.0, 20.0]]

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
cj_ff = [7.53333, 6.93333, 6.31111, 6.22222, 5.6, 4.88889]
leak_fa = [[1150.0, 100.0, -1100.0, -2150.0, -2300.0, -3350.0, -4550.0], [2350.0, 1300.0, 100.0, -950.0, -1100.0, -2150.0, -3350.0], [3400.0, 2350.0, 1150.0, 100.0, -50.0, -1100.0, -2300.0], [3550.0, 2500.0, 1300.0, 250.0, 100.0, -950.0, -2150.0], [4600.0, 3550.0, 2350.0, 1300.0, 1150.0, 100.0, -1100.0], [5800.0, 4750.0, 3550.0, 2500.0, 2350.0, 1300.0, 100.0]]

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
cj_ff = [5.65, 5.2, 4.73333, 4.66667, 4.2, 3.66667]
leak_fa = [[800.0, 100.0, -700.0, -1400.0, -1500.0, -2200.0, -3000.0], [1600.0, 900.0, 100.0, -600.0, -700.0, -1400.0, -2200.0], [2300.0, 1600.0, 800.0, 100.0, 0.0, -700.0, -1500.0], [2400.0, 1700.0, 900.0, 200.0, 100.0, -600.0, -1400.0], [3100.0, 2400.0, 1600.0, 900.0, 800.0, 100.0, -700.0], [3900.0, 3200.0, 2400.0, 1700.0, 1600.0, 900.0, 100.0]]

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
cj_ff = [0.565, 0.52, 0.47333, 0.46667, 0.42, 0.36667]
leak_fa = [[125.0, 20.0, -100.0, -205.0, -220.0, -325.0, -445.0], [245.0, 140.0, 20.0, -85.0, -100.0, -205.0, -325.0], [350.0, 245.0, 125.0, 20.0, 5.0, -100.0, -220.0], [365.0, 260.0, 140.0, 35.0, 20.0, -85.0, -205.0], [470.0, 365.0, 245.0, 140.0, 125.0, 20.0, -100.0], [590.0, 485.0, 365.0, 260.0, 245.0, 140.0, 20.0]]

[[corner.device]]
role = "stage2_dummy"
model = "sg13_hv_pmos"
w = 0.3
l = 0.4
cox_ff_per_um2 = 4.0
ucox_ua_per_v2 = 60.0
vt = [0.60, 0.76, 0.90, 0.96]
slope_factor = 1.4
cov_ff_per_um = 0.2
cj_ff = [0.565, 0.52, 0.47333, 0.46667, 0.42, 0.36667]
leak_fa = [[125.0, 20.0, -100.0, -205.0, -220.0, -325.0, -445.0], [245.0, 140.0, 20.0, -85.0, -100.0, -205.0, -325.0], [350.0, 245.0, 125.0, 20.0, 5.0, -100.0, -220.0], [365.0, 260.0, 140.0, 35.0, 20.0, -85.0, -205.0], [470.0, 365.0, 245.0, 140.0, 125.0, 20.0, -100.0], [590.0, 485.0, 365.0, 260.0, 245.0, 140.0, 20.0]]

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
cj_ff = [2.79, 2.55, 2.34, 2.31, 2.1, 1.86]
leak_fa = [[400.0, 50.0, -350.0, -700.0, -750.0, -1100.0, -1500.0], [800.0, 450.0, 50.0, -300.0, -350.0, -700.0, -1100.0], [1150.0, 800.0, 400.0, 50.0, 0.0, -350.0, -750.0], [1200.0, 850.0, 450.0, 100.0, 50.0, -300.0, -700.0], [1550.0, 1200.0, 800.0, 450.0, 400.0, 50.0, -350.0], [1950.0, 1600.0, 1200.0, 850.0, 800.0, 450.0, 50.0]]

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
cj_ff = [3.39, 3.12, 2.84, 2.8, 2.52, 2.2]
leak_fa = [[750.0, 50.0, -750.0, -1450.0, -1550.0, -2250.0, -3050.0], [1550.0, 850.0, 50.0, -650.0, -750.0, -1450.0, -2250.0], [2250.0, 1550.0, 750.0, 50.0, -50.0, -750.0, -1550.0], [2350.0, 1650.0, 850.0, 150.0, 50.0, -650.0, -1450.0], [3050.0, 2350.0, 1550.0, 850.0, 750.0, 50.0, -750.0], [3850.0, 3150.0, 2350.0, 1650.0, 1550.0, 850.0, 50.0]]
