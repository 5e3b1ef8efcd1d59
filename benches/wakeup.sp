PA wake-up: RF on, EN rises at 20 ns, output envelope to 400 ns
.include benches/board.spice

* RF at -15 dBm available, about 6 dBm out, on from the start
BS SRCOC 0 V = 0.1125 * sin(2 * 3.14159265358979 * 1.7e9 * time)
RS SRCOC SRC 50
XANT ANT pa_antenna

VDDB VDD 0 {vdd}
VPAB VDD_PA 0 {vdd_pa}
VEN ENS 0 pwl(0 0 19.5n 0 20.5n {vdd})
VTE TES 0 0
VTCK TCKS 0 0

XB SRC ANT ENS TES TCKS TEST VDD VDD_PA pa_board

.save v(xb.en) v(ANT)
.tran 20p 400n 0 20p

.control
run
let en = v(xb.en)
let ant = v(ant)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat en ant
.endc
.end
