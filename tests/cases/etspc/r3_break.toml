# Two blocks between two dynamic blocks, even where r3a needs odd
clock = "CLK"
keeps = ["r1", "r2", "r3", "r4", "r5"]

[[block]]
name = "A"
kind = "n-dynamic"
inputs = ["D"]
output = "n1"

[[block]]
name = "S1"
kind = "static"
inputs = ["n1"]
output = "n2"

[[block]]
name = "S2"
kind = "static"
inputs = ["n2"]
output = "n3"

[[block]]
name = "B"
kind = "n-dynamic"
inputs = ["n3"]
output = "n4"

[[block]]
name = "L"
kind = "n-latch"
inputs = ["n4"]
output = "Q"
