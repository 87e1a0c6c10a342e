# Two ladder points for the operating-point check of the loop and supply decks, in the layout of
# design/predictions.toml

[[ladder_point]]
corner = "tt"
vdd = 1.8
read_v = 0.05
tail_v = 1.0136
top_v = 1.0893

[[ladder_point]]
corner = "tt"
vdd = 1.8
read_v = 0.3
tail_v = 1.2628
top_v = 1.3391
