# Sizes of the bench stand-in for the bench tests, in the layout of design/sizes.toml

[ladder.device.MTRIMSOURCE]
model = "pfet_01v8"
width_um = 8.0
length_um = 4.0
fingers = 2

[trim]
current_ua = 1.0
bottom_mv = 20.0
span_mv = 60.0
