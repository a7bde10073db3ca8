# Classic TSPC flip-flop: p-latch, n-dynamic, n-latch, output inverter
clock = "CLK"
keeps = ["r1", "r2", "r3", "rE"]

[[block]]
name = "BL1"
kind = "p-latch"
inputs = ["D"]
output = "n1"

[[block]]
name = "BL2"
kind = "n-dynamic"
inputs = ["n1"]
output = "n2"

[[block]]
name = "BL3"
kind = "n-latch"
inputs = ["n2"]
output = "n3"

[[block]]
name = "BL4"
kind = "static"
inputs = ["n3"]
output = "Q"
