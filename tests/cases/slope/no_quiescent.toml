[[spec]]
name = "vout_low"
figure = "dc.vout_min"
min = 1.14

[[spec]]
name = "vout_high"
figure = "dc.vout_max"
max = 1.26

[[spec]]
name = "line_regulation"
figure = "dc.line_reg"
max = 10

[[spec]]
name = "load_regulation"
figure = "dc.load_reg"
max = 15
