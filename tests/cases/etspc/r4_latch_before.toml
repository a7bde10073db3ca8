# The only latch comes before the dynamic block
clock = "CLK"
keeps = ["r1", "r2", "r3", "r4", "r5"]

[[block]]
name = "L"
kind = "n-latch"
inputs = ["D"]
output = "n1"

[[block]]
name = "A"
kind = "n-dynamic"
inputs = ["n1"]
output = "n2"

[[block]]
name = "S"
kind = "static"
inputs = ["n2"]
output = "Q"
