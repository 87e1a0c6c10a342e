# Specification cut off inside a row

block = "trimbuf"
kit = "sky130"

[supply]
min_v = 1.62
nominal_v = 1.8
max_v = 1.98

[[row]]
name = "residual_offset"
figure = "cal.residual_uv"
kind = "binding"
max = 
