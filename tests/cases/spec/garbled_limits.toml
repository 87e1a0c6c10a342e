# Limits with an unclosed corner list

kit = "sky130"

[[spec]]
name = "residual_offset"
figure = "cal.residual_uv"
max = 100
unit = "uV"
samples = 40
corners = ["tt", "ss", "ff"
about = "Residual input offset after the three-stage search, every sample"
