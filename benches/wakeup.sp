PA wake-up: RF on, EN rises at 20 ns, output envelope to 400 ns
.include benches/board.spice

* RF at -15 dBm available, about 6 dBm out, on from the start
BS SRCOC 0 V = 0.1125 * sin(2 * 3.14159265358979 * 1.7e9 * time)
RS SRCOC SRC 50
XANT ANT pa_antenna

VDDB VDD 0 {vdd}
VPAB VDD_PA 0 {vdd_pa}
VEN ENS 0 pwl(0 0 19.5n 0 20.5n {vdd})
REN ENS EN 50
VTE TES 0 0
RTE TES TEST_EN 50
VTCK TCKS 0 0
RTCK TCKS TCK 50

XB SRC ANT EN TEST_EN TCK TEST VDD VDD_PA pa_board

.save v(EN) v(ANT)
.tran 10p 400n 0 10p

.control
run
let en = v(en)
let ant = v(ant)
set wr_singlescale
set wr_vecnames
wrdata wakeup.dat en ant
.endc
.end
