mos = []
tap = []
