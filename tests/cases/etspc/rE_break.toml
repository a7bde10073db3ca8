# One n-latch feeding a p-dynamic block through a static block, odd where Table 4 needs even
clock = "CLK"
keeps = ["r1", "r2", "r3", "rE"]

[[block]]
name = "L"
kind = "n-latch"
inputs = ["D"]
output = "n1"

[[block]]
name = "S"
kind = "static"
inputs = ["n1"]
output = "n2"

[[block]]
name = "B"
kind = "p-dynamic"
inputs = ["n2"]
output = "n3"

[[block]]
name = "L2"
kind = "p-latch"
inputs = ["n3"]
output = "Q"
