kit = "ihp-sg13g2"
simulator = "fixture"
vsb = [0.0, 1.0
hold = [0.9]
