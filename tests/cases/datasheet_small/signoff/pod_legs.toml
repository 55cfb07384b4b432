# Made-up configuration for the datasheet's tests.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.14
temp = 95

[[corner]]
name = "fast"
process = "ff"
vdd = 1.26
temp = 0

[[spec]]
name = "legs_ron"
figure = "legs.pd_0p5_ohm"
min = 216
max = 264
unit = "ohm"
about = "one leg of the extracted array (extracted)"
