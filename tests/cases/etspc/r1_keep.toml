# Dp P is first non-static from D through a plain input, and second from E through its pc-input
clock = "CLK"
keeps = ["r1", "r2", "r3", "r4", "r5"]

[[block]]
name = "B"
kind = "n-dynamic"
inputs = ["E"]
output = "n1"

[[block]]
name = "P"
kind = "PH"
inputs = ["D", "n1"]
output = "n2"
pc_inputs = ["n1"]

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
