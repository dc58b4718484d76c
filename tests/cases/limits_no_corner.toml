[[spec]]
name = "threshold_NOR3_X1"
min = 0.57
max = 0.63
