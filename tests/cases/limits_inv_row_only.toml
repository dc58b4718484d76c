[[spec]]
name = "threshold_INV_X1"
min = 0.57
max = 0.63
corners = ["typ_1p20V_25C"]
