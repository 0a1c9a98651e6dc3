# Sizer settings whose grid lost its closing bracket.

[fixed]
ibias_na = 200.0
load_ff = 20.0

[grid
nmos_w = [0.3
