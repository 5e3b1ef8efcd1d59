PA supply order: M1's drain with VDD_PA first, VDD first, ramps down and EN toggles
.include benches/board.spice

VS SRCOC 0 0
RS SRCOC SRC 50
XANT ANT pa_antenna

* VDD_PA rises alone and holds for 2 us, then VDD rises with EN, EN toggles,
* VDD_PA falls and rises again under a live VDD. The dc values are the
* operating point with VDD absent, where the leakage sets M1's drain after
* seconds, longer than any transient can show.
VDDB VDD 0 dc 0 pwl(0 0 3u 0 4u {vdd})
VPAB VDD_PA 0 dc {vdd_pa} pwl(0 0 1u {vdd_pa} 7u {vdd_pa} 8u 0 9u 0 10u {vdd_pa})
VEN ENS 0 dc 0 pwl(0 0 3u 0 4u {vdd} 5u {vdd} 5.001u 0 6u 0 6.001u {vdd})
VTE TES 0 0
VTCK TCKS 0 0

XB SRC ANT ENS TES TCKS TEST VDD VDD_PA pa_board

.save v(xb.xtop.xout.x1_x) v(xb.xtop.cas)

.control
op
let vx_no_vdd_v = v(xb.xtop.xout.x1_x)
let cas_no_vdd_v = v(xb.xtop.cas)
echo "vx_no_vdd_v = $&vx_no_vdd_v"
echo "cas_no_vdd_v = $&cas_no_vdd_v"

tran 1n 11u 0 2n
meas tran vx_pa_first max v(xb.xtop.xout.x1_x) from=0 to=3u
meas tran vx_vdd_ramp max v(xb.xtop.xout.x1_x) from=3u to=5u
meas tran vx_toggle max v(xb.xtop.xout.x1_x) from=5u to=7u
meas tran vx_pa_down max v(xb.xtop.xout.x1_x) from=7u to=9u
meas tran vx_vdd_first max v(xb.xtop.xout.x1_x) from=9u to=11u
echo "vx_pa_first_v = $&vx_pa_first"
echo "vx_vdd_ramp_v = $&vx_vdd_ramp"
echo "vx_toggle_v = $&vx_toggle"
echo "vx_pa_down_v = $&vx_pa_down"
echo "vx_vdd_first_v = $&vx_vdd_first"

let vx_max_v = max(op1.vx_no_vdd_v, vx_pa_first)
let vx_max_v = max(vx_max_v, vx_vdd_ramp)
let vx_max_v = max(vx_max_v, vx_toggle)
let vx_max_v = max(vx_max_v, vx_pa_down)
let vx_max_v = max(vx_max_v, vx_vdd_first)
echo "vx_max_v = $&vx_max_v"
.endc
.end
