# a small configuration for the results table's tests: figures with known values in the logs below
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 25

[[spec]]
name = "eye"
figure = "lane.eye_height_mv"
min = 40
unit = "mV"
corners = ["ss"]
reason = "held at the slow corner"
about = "smallest sub-eye height (transistors)"

[[spec]]
name = "vcm"
figure = "stack.vcm_v"
min = 0.84
max = 0.96
unit = "V"
at = {temp = [-40, 125]}
about = "output common mode (transistors)"

[[spec]]
name = "offset"
figure = "cmdet.offset_mv"
min = -20
max = 20
unit = "mV"
samples = 2
about = "offset over mismatch samples (transistors)"

[[spec]]
name = "energy"
figure = "lane.energy_pj"
max = 10
stretch = true
unit = "pJ/bit"
about = "energy per bit (model)"

[[spec]]
name = "tests"
figure = "logic.tests"
min = 6
corners = ["tt"]
reason = "the logic bench loops over the corners itself"
about = "tests run by the logic bench"
