# One block between two dynamic blocks, odd as r3a needs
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
name = "B"
kind = "n-dynamic"
inputs = ["n2"]
output = "n3"

[[block]]
name = "L"
kind = "n-latch"
inputs = ["n3"]
output = "Q"
