# Two p-latches with one block between, odd where r5b needs even
clock = "CLK"
keeps = ["r1", "r2", "r3", "r4", "r5"]

[[block]]
name = "L1"
kind = "p-latch"
inputs = ["D"]
output = "n1"

[[block]]
name = "S"
kind = "static"
inputs = ["n1"]
output = "n2"

[[block]]
name = "L2"
kind = "p-latch"
inputs = ["n2"]
output = "Q"
