mos = [
    {kind = "nmos", w = 1000, l = 130, nf = 2},
    {kind = "pmos", w = 1000, l = 130},
    {kind = "nmos", w = 300, l = 130, nf = 3, contacts = "1001"},
]
tap = [
    {kind = "ntap", w = 300, h = 1000},
    {kind = "ptap", w = 300, h = 1000},
]
