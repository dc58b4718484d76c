# Device sweep: every request is drawn beside its tie in one top cell, through the kit's DRC and LVS,
# and its drive is compared with the kit model. Sizes in nm.

mos = [
    {kind = "nmos", w = 300, l = 130},
    {kind = "nmos", w = 300, l = 135},
    {kind = "nmos", w = 300, l = 500},
    {kind = "nmos", w = 300, l = 1000},
    {kind = "nmos", w = 305, l = 130},
    {kind = "nmos", w = 305, l = 135},
    {kind = "nmos", w = 305, l = 500},
    {kind = "nmos", w = 305, l = 1000},
    {kind = "nmos", w = 1000, l = 130},
    {kind = "nmos", w = 1000, l = 135},
    {kind = "nmos", w = 1000, l = 500},
    {kind = "nmos", w = 1000, l = 1000},
    {kind = "nmos", w = 1800, l = 130},
    {kind = "nmos", w = 1800, l = 135},
    {kind = "nmos", w = 1800, l = 500},
    {kind = "nmos", w = 1800, l = 1000},
    {kind = "nmos", w = 300, l = 130, nf = 2},
    {kind = "nmos", w = 300, l = 130, nf = 3},
    {kind = "nmos", w = 300, l = 130, nf = 4},
    {kind = "nmos", w = 1000, l = 130, nf = 2},
    {kind = "nmos", w = 1000, l = 130, nf = 3},
    {kind = "nmos", w = 1000, l = 130, nf = 4},
    {kind = "nmos", w = 1800, l = 135, nf = 2},
    {kind = "nmos", w = 1800, l = 135, nf = 3},
    {kind = "nmos", w = 1800, l = 135, nf = 4},
    {kind = "nmos", w = 300, l = 130, nf = 2, contacts = "101"},
    {kind = "nmos", w = 300, l = 130, nf = 3, contacts = "1001"},
    {kind = "nmos", w = 300, l = 130, nf = 3, contacts = "1001", gap = 380},
    {kind = "nmos", w = 300, l = 130, nf = 4, contacts = "10001"},
    {kind = "nmos", w = 1000, l = 130, nf = 4, contacts = "10101"},
    {kind = "nmos", w = 300, l = 130, nf = 1, lx = 300, ly = 300},
    {kind = "nmos", w = 1000, l = 130, nf = 1, lx = 500, ly = 400},
    {kind = "nmos", w = 1000, l = 500, nf = 2, lx = 300, ly = 600},
    {kind = "nmos", w = 1800, l = 130, nf = 1, lx = 800, ly = 300},
    {kind = "pmos", w = 300, l = 130},
    {kind = "pmos", w = 300, l = 135},
    {kind = "pmos", w = 300, l = 500},
    {kind = "pmos", w = 300, l = 1000},
    {kind = "pmos", w = 305, l = 130},
    {kind = "pmos", w = 305, l = 135},
    {kind = "pmos", w = 305, l = 500},
    {kind = "pmos", w = 305, l = 1000},
    {kind = "pmos", w = 1000, l = 130},
    {kind = "pmos", w = 1000, l = 135},
    {kind = "pmos", w = 1000, l = 500},
    {kind = "pmos", w = 1000, l = 1000},
    {kind = "pmos", w = 1800, l = 130},
    {kind = "pmos", w = 1800, l = 135},
    {kind = "pmos", w = 1800, l = 500},
    {kind = "pmos", w = 1800, l = 1000},
    {kind = "pmos", w = 300, l = 130, nf = 2},
    {kind = "pmos", w = 300, l = 130, nf = 3},
    {kind = "pmos", w = 300, l = 130, nf = 4},
    {kind = "pmos", w = 1000, l = 130, nf = 2},
    {kind = "pmos", w = 1000, l = 130, nf = 3},
    {kind = "pmos", w = 1000, l = 130, nf = 4},
    {kind = "pmos", w = 1800, l = 135, nf = 2},
    {kind = "pmos", w = 1800, l = 135, nf = 3},
    {kind = "pmos", w = 1800, l = 135, nf = 4},
    {kind = "pmos", w = 300, l = 130, nf = 2, contacts = "101"},
    {kind = "pmos", w = 300, l = 130, nf = 3, contacts = "1001"},
    {kind = "pmos", w = 525, l = 130, nf = 3, contacts = "1001", gap = 380},
    {kind = "pmos", w = 300, l = 130, nf = 4, contacts = "10001"},
    {kind = "pmos", w = 1000, l = 130, nf = 4, contacts = "10101"},
    {kind = "pmos", w = 300, l = 130, nf = 1, lx = 300, ly = 300},
    {kind = "pmos", w = 1000, l = 130, nf = 1, lx = 500, ly = 400},
    {kind = "pmos", w = 1000, l = 500, nf = 2, lx = 300, ly = 600},
    {kind = "pmos", w = 1800, l = 130, nf = 1, lx = 800, ly = 300},
]

tap = [
    {kind = "ptap", w = 1000, h = 300},
    {kind = "ptap", w = 300, h = 410},
    {kind = "ptap", w = 300, h = 1800},
    {kind = "ntap", w = 1000, h = 300},
    {kind = "ntap", w = 300, h = 410},
    {kind = "ntap", w = 300, h = 1800},
]
