# One block between n-dynamic A and PL block P, odd as r3e needs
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
name = "P"
kind = "PL"
inputs = ["n2"]
output = "n3"
pc_inputs = ["n2"]

[[block]]
name = "L"
kind = "n-latch"
inputs = ["n3"]
output = "Q"
