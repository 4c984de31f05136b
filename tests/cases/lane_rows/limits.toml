[[spec]]
name = "prbs_errors"
figure = "lane.bit_errors"
max = 0

[[spec]]
name = "eye_height"
figure = "lane.eye_height_mv"
min = 40
