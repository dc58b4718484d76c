mos = [
    {kind = "nmos", w = 300, l = 130, nf = 2},
    {kind = "nmos", w = 300, l = 130, nf = 2, contacts = "111"},
]
