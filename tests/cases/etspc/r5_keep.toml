# Two adjacent p-latches, as r5b needs
clock = "CLK"
keeps = ["r1", "r2", "r3", "r4", "r5"]

[[block]]
name = "L1"
kind = "p-latch"
inputs = ["D"]
output = "n1"

[[block]]
name = "L2"
kind = "p-latch"
inputs = ["n1"]
output = "Q"
