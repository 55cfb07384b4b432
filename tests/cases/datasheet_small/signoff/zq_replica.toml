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
name = "zq_pd"
figure = "zqrep.pd_0p5_ohm"
min = 216
max = 264
unit = "ohm"
about = "the replica pull-down leg after the search (extracted)"

[[spec]]
name = "zq_pd_mismatch"
figure = "zqrep.pd_0p5_ohm"
min = 216
max = 264
unit = "ohm"
samples = 16
statistic = "3sigma"
about = "the same over 16 mismatch samples (extracted)"
