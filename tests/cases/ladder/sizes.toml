# Sizes of a ladder for the tests, in the layout of the sizes file.

[ladder]
bits = [4, 4, 4]
reference_tap = 8

[ladder.device.MTRIMSOURCE]
model = "pfet_01v8"
width_um = 2.5
length_um = 8.0
fingers = 1

[ladder.device.MCOARSE1]
model = "pfet_01v8"
width_um = 2.0
length_um = 0.15
fingers = 1

[ladder.device.MCOARSE2]
model = "pfet_01v8"
width_um = 2.0
length_um = 0.15
fingers = 1

[ladder.device.MFINE1]
model = "pfet_01v8"
width_um = 2.0
length_um = 0.15
fingers = 1

[ladder.device.MFINE2]
model = "pfet_01v8"
width_um = 2.0
length_um = 0.15
fingers = 1

[ladder.device.MFINER1]
model = "pfet_01v8"
width_um = 1.0
length_um = 0.15
fingers = 1

[ladder.device.MFINER2]
model = "pfet_01v8"
width_um = 1.0
length_um = 0.15
fingers = 1

[ladder.device.MNANDP]
model = "pfet_01v8"
width_um = 0.84
length_um = 0.15
fingers = 1

[ladder.device.MNANDN]
model = "nfet_01v8"
width_um = 0.84
length_um = 0.15
fingers = 1

[ladder.device.MINVP]
model = "pfet_01v8"
width_um = 0.84
length_um = 0.15
fingers = 1

[ladder.device.MINVN]
model = "nfet_01v8"
width_um = 0.42
length_um = 0.15
fingers = 1

[ladder.string.bottom]
model = "res_xhigh_po_0p35"
width_um = 0.35
length_um = 9.71
pieces = 7

[ladder.string.coarse]
model = "res_xhigh_po_1p41"
width_um = 1.41
step_length_um = 29.38
step_pieces = 2
overlap_length_um = 1.79
overlap_pieces = 1

[ladder.string.fine]
model = "res_xhigh_po_0p35"
width_um = 0.35
step_length_um = 31.75
step_pieces = 3
overlap_length_um = 6.1
overlap_pieces = 1

[ladder.string.finer]
model = "res_xhigh_po_0p35"
width_um = 0.35
step_length_um = 45.2
step_pieces = 3
