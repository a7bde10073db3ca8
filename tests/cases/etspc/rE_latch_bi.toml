# One n-latch feeding a p-latch, which is no Dp or dynamic block
clock = "CLK"
keeps = ["r1", "r2", "r3", "rE"]

[[block]]
name = "L"
kind = "n-latch"
inputs = ["D"]
output = "n1"

[[block]]
name = "L2"
kind = "p-latch"
inputs = ["n1"]
output = "n2"

[[block]]
name = "L3"
kind = "p-latch"
inputs = ["n2"]
output = "Q"
