# An unclosed list
clock = "CLK"
keeps = ["r1", "r2"

[[block]]
name = "A"
kind = "n-dynamic"
inputs = ["D"]
output = "n1"
