# Two corners in the form of the limits file, for the bench runner's tests

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.3
temp = 85
cap = "bcs"
