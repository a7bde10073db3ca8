# Block L has a kind the check does not know
clock = "CLK"
keeps = ["r1", "r2", "r3", "r4", "r5"]

[[block]]
name = "A"
kind = "n-dynamic"
inputs = ["D"]
output = "n1"

[[block]]
name = "L"
kind = "t-latch"
inputs = ["n1"]
output = "Q"
