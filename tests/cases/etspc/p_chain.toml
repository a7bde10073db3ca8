# p-data chains through two p-dynamic blocks, a PL block and an N-MOS like p-latch
clock = "CLK"
keeps = ["r1", "r2", "r3", "r4", "r5"]

[[block]]
name = "S1"
kind = "static"
inputs = ["D"]
output = "n1"

[[block]]
name = "A"
kind = "p-dynamic"
inputs = ["n1"]
output = "n2"

[[block]]
name = "P"
kind = "PL"
inputs = ["n2", "E"]
output = "n3"
pc_inputs = ["n2"]

[[block]]
name = "B"
kind = "p-dynamic"
inputs = ["n3"]
output = "n4"

[[block]]
name = "L"
kind = "p-latch"
inputs = ["n4"]
output = "n5"
nmos_like = true

[[block]]
name = "S2"
kind = "static"
inputs = ["n5"]
output = "Q"
