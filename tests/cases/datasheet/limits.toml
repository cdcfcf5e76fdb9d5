[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 125
res = "wcs"
cap = "wcs"
