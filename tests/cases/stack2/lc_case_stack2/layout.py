# lc_case_stack2 layout

PMOS = []
NMOS = ["MN1", "MN2"]
