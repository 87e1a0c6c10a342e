Trim current mirror headroom at sf
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice sf
.temp 27

* supply
VDD vdd 0 1.62

* input device at its read bias
ITAIL vdd s 3.5u
VBODY body s 0.05
VREAD read 0 0.05
VFOLD fold 0 0
XINPUT fold read s body sky130_fd_pr__pfet_01v8 W=40 L=1 nf=4

* top of the coarse string
* It follows S through ideal sources, at S plus the 20 mV bottom of the coarse span plus the span.
ESTRING string 0 s 0 1
VSPAN top string 0.08

* mirror W/L 8/4
XREF8 g8 g8 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4
IREF8 g8 0 1u
XOUT8 d8 g8 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=4
VSENSE8 d8 top 0

* mirror W/L 16/4
XREF16 g16 g16 vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4
IREF16 g16 0 1u
XOUT16 d16 g16 vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4
VSENSE16 d16 top 0

* mirror W/L 32/4
XREF32 g32 g32 vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=4
IREF32 g32 0 1u
XOUT32 d32 g32 vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=4
VSENSE32 d32 top 0

* mirror W/L 128/4
XREF128 g128 g128 vdd vdd sky130_fd_pr__pfet_01v8 W=128 L=4
IREF128 g128 0 1u
XOUT128 d128 g128 vdd vdd sky130_fd_pr__pfet_01v8 W=128 L=4
VSENSE128 d128 top 0

.control
set num_threads=1

* bias of the reference devices
op
let gm_over_id_8 = @m.xref8.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xref8.msky130_fd_pr__pfet_01v8[id])
let gm_over_id_16 = @m.xref16.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xref16.msky130_fd_pr__pfet_01v8[id])
let gm_over_id_32 = @m.xref32.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xref32.msky130_fd_pr__pfet_01v8[id])
let gm_over_id_128 = @m.xref128.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xref128.msky130_fd_pr__pfet_01v8[id])
print gm_over_id_8 gm_over_id_16 gm_over_id_32 gm_over_id_128

* string tops 80 mV and 111 mV above S
* The second is the 91 mV coarse span that 4.5 sigma takes at the high resistor corner.
foreach top_above_s 0.08 0.111
  alter vspan dc = $top_above_s
  echo string top $top_above_s V above S

  * both read levels
  dc vread 0.05 0.3 0.25
  let points = length(v(s))
  let s_50mv_read_v = v(s)[0]
  let s_300mv_read_v = v(s)[1]
  print points s_50mv_read_v s_300mv_read_v

  * headroom of tail and mirror
  let tail_headroom_50mv_read_mv = 1000 * (v(vdd)[0] - v(s)[0])
  let tail_headroom_300mv_read_mv = 1000 * (v(vdd)[1] - v(s)[1])
  let mirror_headroom_50mv_read_mv = 1000 * (v(vdd)[0] - v(top)[0])
  let mirror_headroom_300mv_read_mv = 1000 * (v(vdd)[1] - v(top)[1])
  print tail_headroom_50mv_read_mv tail_headroom_300mv_read_mv mirror_headroom_50mv_read_mv mirror_headroom_300mv_read_mv

  * currents, change and returned offset of a 5 mV trim
  let current_8_ua = 1e6 * i(vsense8)
  let current_16_ua = 1e6 * i(vsense16)
  let current_32_ua = 1e6 * i(vsense32)
  let current_128_ua = 1e6 * i(vsense128)
  print current_8_ua current_16_ua current_32_ua current_128_ua
  let change_8_pct = 100 * (current_8_ua[0] - current_8_ua[1]) / current_8_ua[0]
  let change_16_pct = 100 * (current_16_ua[0] - current_16_ua[1]) / current_16_ua[0]
  let change_32_pct = 100 * (current_32_ua[0] - current_32_ua[1]) / current_32_ua[0]
  let change_128_pct = 100 * (current_128_ua[0] - current_128_ua[1]) / current_128_ua[0]
  print change_8_pct change_16_pct change_32_pct change_128_pct
  let returned_8_uv = 5000 * change_8_pct / 100
  let returned_16_uv = 5000 * change_16_pct / 100
  let returned_32_uv = 5000 * change_32_pct / 100
  let returned_128_uv = 5000 * change_128_pct / 100
  print returned_8_uv returned_16_uv returned_32_uv returned_128_uv
end
.endc
.end
