# One n-latch feeding a p-dynamic block directly, even as Table 4 needs
clock = "CLK"
keeps = ["r1", "r2", "r3", "rE"]

[[block]]
name = "L"
kind = "n-latch"
inputs = ["D"]
output = "n1"

[[block]]
name = "B"
kind = "p-dynamic"
inputs = ["n1"]
output = "n2"

[[block]]
name = "L2"
kind = "p-latch"
inputs = ["n2"]
output = "Q"
