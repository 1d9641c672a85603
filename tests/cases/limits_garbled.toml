# Limits file with a corner line that has a unit after its number
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3 V
temp = 27
res = "typ"
cap = "typ"
