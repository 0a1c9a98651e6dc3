# The limits of tests/cases/sizer_limits.toml with a pedestal row of 10 uV, which no
# candidate meets.

kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.3
temp = -40
cap = "bcs"

[[spec]]
name = "acquisition"
figure = "acquisition.error_mv"
max = 1.0

[[spec]]
name = "pedestal"
figure = "transfer.pedestal_mv"
max = 0.01

[[spec]]
name = "droop"
figure = "droop.droop_mv"
max = 0.5

[[spec]]
name = "supply_current"
figure = "supply.current_ua"
max = 12.0

[[spec]]
name = "inl"
figure = "transfer.inl_mv"
max = 4.0

[[spec]]
name = "noise"
figure = "noise.output_uvrms"
max = 300.0
stretch = true

[[spec]]
name = "area"
figure = "sampler_array.area_um2"
max = 24000.0
stretch = true
