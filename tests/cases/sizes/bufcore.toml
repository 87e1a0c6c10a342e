# Sizes of bufcore for the netlist tests: the rough hand sizes used while the sizing tool is written
# A device's width is that of one finger and its fingers are the xschem mult. The pair's width is the
# total of one device, as the --pair option takes it.
[device.MREF]
model = "pfet_01v8"
width_um = 8.0
length_um = 4.0
fingers = 2
[device.MTAIL]
model = "pfet_01v8"
width_um = 8.0
length_um = 4.0
fingers = 12
[device.MFEEDN]
model = "pfet_01v8"
width_um = 8.0
length_um = 4.0
fingers = 1
[device.MFEEDC]
model = "pfet_01v8"
width_um = 8.0
length_um = 4.0
fingers = 1
[device.MFEEDO]
model = "pfet_01v8"
width_um = 8.0
length_um = 4.0
fingers = 1
[device.MBIASN]
model = "nfet_01v8"
width_um = 1.0
length_um = 2.0
fingers = 1
[device.MBIASC]
model = "nfet_01v8"
width_um = 1.0
length_um = 8.0
fingers = 1
[device.MBIASO]
model = "nfet_01v8"
width_um = 10.0
length_um = 1.0
fingers = 1
[device.MBIASP]
model = "pfet_01v8"
width_um = 1.0
length_um = 8.0
fingers = 1
[device.MSINKP]
model = "nfet_01v8"
width_um = 1.0
length_um = 2.0
fingers = 1
[device.MSINKA]
model = "nfet_01v8"
width_um = 1.0
length_um = 2.0
fingers = 11
[device.MSINKB]
model = "nfet_01v8"
width_um = 1.0
length_um = 2.0
fingers = 11
[device.MCASNA]
model = "nfet_01v8"
width_um = 4.0
length_um = 0.5
fingers = 1
[device.MCASNB]
model = "nfet_01v8"
width_um = 4.0
length_um = 0.5
fingers = 1
[device.MCASPA]
model = "pfet_01v8"
width_um = 4.0
length_um = 0.5
fingers = 1
[device.MCASPB]
model = "pfet_01v8"
width_um = 4.0
length_um = 0.5
fingers = 1
[device.MLOADA]
model = "pfet_01v8"
width_um = 4.0
length_um = 2.0
fingers = 1
[device.MLOADB]
model = "pfet_01v8"
width_um = 4.0
length_um = 2.0
fingers = 1
[device.MOUT]
model = "pfet_01v8"
width_um = 10.0
length_um = 0.5
fingers = 6
[device.MSINKO]
model = "nfet_01v8"
width_um = 10.0
length_um = 1.0
fingers = 16
[device.MDECAP]
model = "nfet_01v8"
width_um = 10.0
length_um = 8.0
fingers = 4

[pair]
width_um = 40.0
length_um = 1.0
fingers = 4

[resistor.RZERO]
model = "res_xhigh_po_0p35"
width_um = 0.35
length_um = 2.0

[capacitor.CMILLER]
model = "cap_mim_m3_1"
width_um = 30.0
length_um = 30.0

[trim]
current_ua = 1.0
bottom_mv = 20.0
span_mv = 60.0
