# A curve whose step has no worst-corner noise
noise_limit_uv = 300.0
supply_limit_ua = 12.0

[[step]]
supply_ua = 6.2
typical_uv = 340.0
worst_corner = "ff_hot"
