# Predictions of the ladder bench's points at tt and 1.8 V, all-HRS load, without the S voltage tail_v.

[[point]]
corner = "tt"
vdd = 1.8
load = "all_hrs"
read_v = 0.05
gmb_gm = 0.27318

[[point]]
corner = "tt"
vdd = 1.8
load = "all_hrs"
read_v = 0.3
gmb_gm = 0.27283
