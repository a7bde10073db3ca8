# Latch after the dynamic block
clock = "CLK"
keeps = ["r1", "r2", "r3", "r4", "r5"]

[[block]]
name = "A"
kind = "n-dynamic"
inputs = ["D"]
output = "n1"

[[block]]
name = "L"
kind = "n-latch"
inputs = ["n1"]
output = "n2"

[[block]]
name = "S"
kind = "static"
inputs = ["n2"]
output = "Q"
