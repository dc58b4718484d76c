mos = [
    {kind = "nmos", w = "0.3u", l = 130},
]
