# Cell list for the abstract writer tests

[[cell]]
name = "lc_abstract_inv"

[cell.pins]
A = "input"
Y = "output"
VDD = "power"
VSS = "ground"
