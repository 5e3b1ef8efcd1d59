PA small-signal gain and input match, 1.2 to 2.4 GHz
.include benches/board.spice

* RF source and antenna
VS SRCOC 0 dc 0 ac 1
RS SRCOC SRC 50
XANT ANT pa_antenna

* supplies and mode pins
VDDB VDD 0 {vdd}
VPAB VDD_PA 0 {vdd_pa}
VEN ENS 0 {vdd}
VTE TES 0 0
VTCK TCKS 0 0

XB SRC ANT ENS TES TCKS TEST VDD VDD_PA pa_board

.control
op
ac lin 25 1.2e9 2.4e9
let s21 = 2 * v(ant)
let s11 = 2 * v(src) - 1
let gain = db(s21)
let rl = db(s11)
let gain_min_db = vecmin(gain)
let gain_max_db = vecmax(gain)
let gain_ripple_db = gain_max_db - gain_min_db
let s11_max_db = vecmax(rl)
echo "gain_min_db = $&gain_min_db"
echo "gain_max_db = $&gain_max_db"
echo "gain_ripple_db = $&gain_ripple_db"
echo "s11_max_db = $&s11_max_db"
let g12 = gain[0]
let g17 = gain[10]
let g24 = gain[24]
echo "gain_1g2_db = $&g12"
echo "gain_1g7_db = $&g17"
echo "gain_2g4_db = $&g24"

* wider sweep for the datasheet's curve
ac lin 71 0.5e9 4e9
let gain_wide_db = db(2 * v(ant))
set wr_singlescale
set wr_vecnames
wrdata ac.dat gain_wide_db
.endc
.end
