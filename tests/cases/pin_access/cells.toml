# Pin access cases: lef/lc_dfxtp_tspc_1.lef of commit bb5ab5d under made-up names

[[cell]]
name = "lc_case_bare_1"
storage = "dynamic"

[cell.pins]
CLK = "input"
D = "input"
Q = "output"
VDD = "power"
VSS = "ground"

[[cell]]
name = "lc_case_padded_1"
storage = "dynamic"

[cell.pins]
CLK = "input"
D = "input"
Q = "output"
VDD = "power"
VSS = "ground"
