# Small limits for the record and datasheet tests

[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 25

[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125

[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40

[[spec]]
name = "prbs7"
figure = "lane.errors"
max = 0
about = "PRBS7 errors through the channel (transistors)"
unit = "bits"

[[spec]]
name = "eye_height_ss"
figure = "lane.eye_height_mv"
min = 50
corners = ["ss"]
about = "Far-end eye height, trained preset (transistors)"
unit = "mV"

[[spec]]
name = "zout"
figure = "zcal.zout_ohm"
min = 45
max = 55
about = "Calibrated output impedance (transistors)"
unit = "ohm"

[[spec]]
name = "zout_model"
figure = "model.zout_ohm"
min = 45
max = 55
about = "Calibrated output impedance that the logic finds on the model"
unit = "ohm"

[[spec]]
name = "wake"
figure = "model.wake_ns"
max = 100
about = "Idle to first error-free word (model)"
unit = "ns"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
corners = ["tt"]
about = "Failed checks in the logic bench"
unit = "checks"

[[spec]]
name = "logic_area"
figure = "flow.core_area_um2"
stretch = true
corners = ["tt"]
about = "Placed area of the logic"
unit = "um2"
