# cells of the datasheet tests, as in cells/cells.toml

[[cell]]
name = "lc_dfxtp_tspc_1"
circuit = "TSPC: p-latch, n-precharged stage, n-latch, output inverter"
storage = "dynamic"
drive = 1
bits = 1
order = "central"

[cell.pins]
CLK = "input"
D = "input"
Q = "output"
VDD = "power"
VSS = "ground"

[[cell]]
name = "lc_mdfxtp_tspc_2b"
circuit = "two TSPC bits on one clock inverter, each a falling-edge stage on the inverted clock"
storage = "dynamic"
drive = 1
bits = 2
order = "central"

[cell.pins]
CLK = "input"
D0 = "input"
D1 = "input"
Q0 = "output"
Q1 = "output"
VDD = "power"
VSS = "ground"

[[cell]]
name = "lc_dfxtp_ms_1"
circuit = "transmission-gate master-slave with clocked-inverter feedback"
storage = "static"
drive = 1
bits = 1
order = "central"

[cell.pins]
CLK = "input"
D = "input"
Q = "output"
VDD = "power"
VSS = "ground"
