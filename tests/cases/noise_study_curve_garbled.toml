# A curve whose second step is cut short, as a half-written file would be
noise_limit_uv = 300.0
supply_limit_ua = 12.0

[[step]]
supply_ua = 6.2
typical_uv = 340.0
worst_uv = 390.0
worst_corner = "ff_hot"

[[step]]
supply_ua = 7.4
typical_uv =
