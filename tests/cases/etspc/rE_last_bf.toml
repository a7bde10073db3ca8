# Two n-latches with one block between; BF is the second, next to the p-dynamic block
clock = "CLK"
keeps = ["r1", "r2", "r3", "rE"]

[[block]]
name = "L1"
kind = "n-latch"
inputs = ["D"]
output = "n1"

[[block]]
name = "S"
kind = "static"
inputs = ["n1"]
output = "n2"

[[block]]
name = "L2"
kind = "n-latch"
inputs = ["n2"]
output = "n3"

[[block]]
name = "B"
kind = "p-dynamic"
inputs = ["n3"]
output = "n4"

[[block]]
name = "L3"
kind = "p-latch"
inputs = ["n4"]
output = "Q"
