# Dp P is the first non-static block, entered through its pc-input behind a static block
clock = "CLK"
keeps = ["r1", "r2", "r3", "r4", "r5"]

[[block]]
name = "S"
kind = "static"
inputs = ["D"]
output = "n1"

[[block]]
name = "P"
kind = "PH"
inputs = ["n1"]
output = "n2"
pc_inputs = ["n1"]
phase = "n"

[[block]]
name = "A"
kind = "n-dynamic"
inputs = ["n2"]
output = "n3"

[[block]]
name = "L"
kind = "n-latch"
inputs = ["n3"]
output = "Q"
