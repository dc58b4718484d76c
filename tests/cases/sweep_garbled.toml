mos = [
    {kind = "nmos", w = 300, l = 130
]
