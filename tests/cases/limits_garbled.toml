[[spec]
name = "threshold_NAND3_X1"
