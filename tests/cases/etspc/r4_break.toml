# One block between the last dynamic block and the latch
clock = "CLK"
keeps = ["r1", "r2", "r3", "r4", "r5"]

[[block]]
name = "A"
kind = "n-dynamic"
inputs = ["D"]
output = "n1"

[[block]]
name = "S"
kind = "static"
inputs = ["n1"]
output = "n2"

[[block]]
name = "L"
kind = "n-latch"
inputs = ["n2"]
output = "Q"
