res = [
    {w = 300, l = 1000},
]
