PA output P1dB at 1.7 GHz, stepped-amplitude transient
.include benches/board.spice

* RF source: 60 ns idle, then twelve 15 ns steps from -22 to 0 dBm available
VENV AMP 0 pwl(0 0 60n 0 60.2n 0.05024 75n 0.05024 75.2n 0.06325 90n 0.06325
+ 90.2n 0.07962 105n 0.07962 105.2n 0.10024 120n 0.10024 120.2n 0.12619
+ 135n 0.12619 135.2n 0.15887 150n 0.15887 150.2n 0.20000 165n 0.20000
+ 165.2n 0.25179 180n 0.25179 180.2n 0.31698 195n 0.31698 195.2n 0.39905
+ 210n 0.39905 210.2n 0.50238 225n 0.50238 225.2n 0.63246 240n 0.63246)
BS SRCOC 0 V = v(AMP) * sin(2 * 3.14159265358979 * 1.7e9 * time)
RS SRCOC SRC 50
XANT ANT pa_antenna

* supplies, transmit mode
VDDB VDD 0 {vdd}
VPAB VDD_PA 0 {vdd_pa}
VEN ENS 0 pwl(0 0 2n 0 3n {vdd})
REN ENS EN 50
VTE TES 0 0
RTE TES TEST_EN 50
VTCK TCKS 0 0
RTCK TCKS TCK 50

XB SRC ANT EN TEST_EN TCK TEST VDD VDD_PA pa_board

.save v(SRCOC) v(ANT) v(xb.xtop.g) v(xb.xtop.xout.x1.x) v(VDD) v(VDD_PA) i(VDDB) i(VPAB)
.tran 10p 240n 0 10p

.control
run
let src = v(srcoc)
let ant = v(ant)
let gate = v(xb.xtop.g)
let vx = v(xb.xtop.xout.x1.x)
let pdc = -v(vdd) * i(vddb) - v(vdd_pa) * i(vpab)
set wr_singlescale
set wr_vecnames
wrdata p1db.dat src ant gate vx pdc
.endc
.end
