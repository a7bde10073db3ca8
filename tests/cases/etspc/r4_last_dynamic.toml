# Two adjacent dynamic blocks before a latch; only the last one meets r4
clock = "CLK"
keeps = ["r1", "r2", "r3", "r4", "r5"]

[[block]]
name = "A"
kind = "n-dynamic"
inputs = ["D"]
output = "n1"

[[block]]
name = "B"
kind = "n-dynamic"
inputs = ["n1"]
output = "n2"

[[block]]
name = "L"
kind = "n-latch"
inputs = ["n2"]
output = "Q"
