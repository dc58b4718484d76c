from cistack.cells import inv, tap

GENERATORS = {
    "INV_X1": inv.draw,
    "TAP": tap.draw,
}
