# A curve in the form of data/noise_study.toml for the plot's tests: three steps, of which
# the second lowers only the noise at tt, and a met point.

noise_limit_uv = 300.0
supply_limit_ua = 12.0
candidates = 100
feasible = 10

[[step]]
supply_ua = 6.2
typical_uv = 340.0
worst_uv = 390.0
worst_corner = "ff_hot"

[[step]]
supply_ua = 7.4
typical_uv = 330.0
worst_uv = 390.0
worst_corner = "ff_hot"

[[step]]
supply_ua = 8.2
typical_uv = 260.0
worst_uv = 299.0
worst_corner = "ff_hot"

[met]
supply_ua = 8.2
typical_uv = 260.0
worst_uv = 299.0
worst_corner = "ff_hot"
area_um2 = 4800.0
