mos = [
    {kind = "nmos", w = 300, l = 130},
    {kind = "nmos", w = 295, l = 130},
]
