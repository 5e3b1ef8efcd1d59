PA power-down current, EN and TEST_EN low, TCK running at 100 MHz
.include benches/board.spice

VS SRCOC 0 0
RS SRCOC SRC 50
XANT ANT pa_antenna

VDDB VDD 0 {vdd}
VPAB VDD_PA 0 {vdd_pa}
VEN ENS 0 0
VTE TES 0 0
VTCK TCKS 0 pulse(0 {vdd} 5n 1n 1n 4n 10n)

XB SRC ANT ENS TES TCKS TEST VDD VDD_PA pa_board

.save i(VDDB) i(VPAB) v(xb.xtop.xout.x1_x)
.tran 20p 200n 0 50p

.control
run
* mean over ten whole TCK periods after the start
meas tran idd avg i(vddb) from=100n to=200n
meas tran ipa avg i(vpab) from=100n to=200n
let ipd_vdd_ua = -idd * 1e6
let ipd_vddpa_ua = -ipa * 1e6
let ipd_ua = ipd_vdd_ua + ipd_vddpa_ua
echo "ipd_vdd_ua = $&ipd_vdd_ua"
echo "ipd_vddpa_ua = $&ipd_vddpa_ua"
echo "ipd_ua = $&ipd_ua"

* M1 is a 1.8 V device: its drain must stay low while the cascode is clamped
meas tran vx_peak max v(xb.xtop.xout.x1_x) from=100n to=200n
echo "vx_max_v = $&vx_peak"
.endc
.end
