# Predictions for the prediction check tests, in the layout of design/predictions.toml

[[point]]
corner = "tt"
vdd = 1.8
load = "all_lrs"
read_v = 0.05
gain_db = 61.0
ugf_hz = 2.2e6
pm_deg = 90.0
gmb_gm = 0.27

[[point]]
corner = "tt"
vdd = 1.8
load = "all_lrs"
read_v = 0.3
gain_db = 69.0
ugf_hz = 3.3e6
pm_deg = 100.0
gmb_gm = 0.27

[[point]]
corner = "tt"
vdd = 1.8
load = "all_hrs"
read_v = 0.05
gain_db = 67.0
ugf_hz = 2.6e6
pm_deg = 70.0
gmb_gm = 0.27

[[point]]
corner = "tt"
vdd = 1.8
load = "all_hrs"
read_v = 0.3
gain_db = 85.0
ugf_hz = 4.0e6
pm_deg = 80.0
gmb_gm = 0.27

# points that the check leaves to sign-off
[[point]]
corner = "ss"
vdd = 1.62
load = "all_hrs"
read_v = 0.3
gain_db = 10.0
ugf_hz = 1.0
pm_deg = 0.0
gmb_gm = -1.0

[[point]]
corner = "tt"
vdd = 1.98
load = "all_hrs"
read_v = 0.05
gain_db = 10.0
ugf_hz = 1.0
pm_deg = 0.0
gmb_gm = -1.0
