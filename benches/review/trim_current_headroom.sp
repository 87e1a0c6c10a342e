Trim current mirror headroom at ss
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 27

* supply
VDD vdd 0 1.62

* mirror W/L 2/4
XREFSMALL gsmall gsmall vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4
IREFSMALL gsmall 0 1u
XOUTSMALL dsmall gsmall vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=4
VSENSESMALL dsmall top 0

* mirror W/L 8/4
XREFWIDE gwide gwide vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4
IREFWIDE gwide 0 1u
XOUTWIDE dwide gwide vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4
VSENSEWIDE dwide top 0

* top of the coarse string
* It sits 80 mV above S, at VDD - 0.45 V for the 50 mV read and VDD - 0.20 V for the 300 mV read.
VTOP top 0 1.17

.control
set num_threads=1

* bias of the reference devices
op
let small_gm_over_id = @m.xrefsmall.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xrefsmall.msky130_fd_pr__pfet_01v8[id])
let wide_gm_over_id = @m.xrefwide.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xrefwide.msky130_fd_pr__pfet_01v8[id])
print small_gm_over_id wide_gm_over_id

* sweep the string top
dc vtop 1.17 1.42 0.01
let last = length(v(top)) - 1
let headroom_50mv_read_mv = 1000 * (1.62 - v(top)[0])
let headroom_300mv_read_mv = 1000 * (1.62 - v(top)[last])
print headroom_50mv_read_mv headroom_300mv_read_mv

* currents and returned offset
let small_current_50mv_read_ua = 1e6 * i(vsensesmall)[0]
let small_current_300mv_read_ua = 1e6 * i(vsensesmall)[last]
let small_change_pct = 100 * (small_current_50mv_read_ua - small_current_300mv_read_ua) / small_current_50mv_read_ua
let small_returned_offset_uv = 5000 * small_change_pct / 100
print small_current_50mv_read_ua small_current_300mv_read_ua small_change_pct small_returned_offset_uv

let wide_current_50mv_read_ua = 1e6 * i(vsensewide)[0]
let wide_current_300mv_read_ua = 1e6 * i(vsensewide)[last]
let wide_change_pct = 100 * (wide_current_50mv_read_ua - wide_current_300mv_read_ua) / wide_current_50mv_read_ua
let wide_returned_offset_uv = 5000 * wide_change_pct / 100
print wide_current_50mv_read_ua wide_current_300mv_read_ua wide_change_pct wide_returned_offset_uv
.endc
.end
