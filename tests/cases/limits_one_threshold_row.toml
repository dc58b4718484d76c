[[spec]]
name = "threshold_INV_X1"
figure = "threshold.INV_X1"
min = 0.57
max = 0.63
unit = "V"
corners = ["typ_1p20V_25C"]

[[spec]]
name = "tap_rail_current"
figure = "tap.rail_current_pa"
max = 1
unit = "pA"
