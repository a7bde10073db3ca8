# No block between n-dynamic A and PL block P, even where r3e needs odd
clock = "CLK"
keeps = ["r1", "r2", "r3", "r4", "r5"]

[[block]]
name = "A"
kind = "n-dynamic"
inputs = ["D"]
output = "n1"

[[block]]
name = "P"
kind = "PL"
inputs = ["n1"]
output = "n2"
pc_inputs = ["n1"]

[[block]]
name = "S"
kind = "static"
inputs = ["n2"]
output = "n3"

[[block]]
name = "L"
kind = "n-latch"
inputs = ["n3"]
output = "Q"
