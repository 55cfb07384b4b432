# Made-up configuration for the datasheet's tests.
kind = "models"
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
name = "eye_height"
figure = "lane.read_eye_height_mv"
min = 250
unit = "mV"
about = "read eye height at the slicer input (transistors)"

[[spec]]
name = "energy"
figure = "lane.write_energy_pj_per_bit"
max = 21
unit = "pJ/bit"
corners = ["tt"]
about = "write energy per DQ pin (transistors)"

[[spec]]
name = "idle_exit"
figure = "model.idle_exit_word_clocks"
max = 32
about = "exit from idle, word clocks (model)"

[[spec]]
name = "checks"
figure = "logic.checks"
min = 1
about = "checks the logic bench made"

[[spec]]
name = "flow_slack"
figure = "flow.setup_slack_ns"
min = 0
unit = "ns"
about = "worst setup slack after route"

[[spec]]
name = "margin"
figure = "model.margin_ui_1e12"
min = 0.25
unit = "UI"
stretch = true
about = "timing margin at BER 1e-12 | an estimate"
