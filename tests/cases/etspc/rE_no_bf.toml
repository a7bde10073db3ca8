# The chain from D holds only the Dp block P and so has no BF
clock = "CLK"
keeps = ["r1", "r2", "r3", "rE"]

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
name = "C"
kind = "p-dynamic"
inputs = ["n2"]
output = "n3"

[[block]]
name = "L"
kind = "p-latch"
inputs = ["n3"]
output = "Q"
