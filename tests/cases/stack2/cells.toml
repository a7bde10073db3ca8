# Two series NMOS of different widths

[[cell]]
name = "lc_case_stack2"
circuit = "two series NMOS sharing the net X"

[cell.pins]
A = "input"
B = "input"
X = "output"
Y = "output"
VDD = "power"
VSS = "ground"
