mos = [
    {kind = "nmos", l = 130},
]
