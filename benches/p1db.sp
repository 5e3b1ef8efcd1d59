PA output P1dB at 1.7 GHz, stepped-amplitude transient
.include benches/board.spice

* RF source: 160 ns idle for the bias to settle, then twelve 15 ns steps from -22 to 0 dBm available
VENV AMP 0 pwl(0 0 160n 0 160.2n 0.05024 175n 0.05024 175.2n 0.06325 190n 0.06325 190.2n 0.07962
+ 205n 0.07962 205.2n 0.10024 220n 0.10024 220.2n 0.12619 235n 0.12619 235.2n 0.15887 250n 0.15887
+ 250.2n 0.20000 265n 0.20000 265.2n 0.25179 280n 0.25179 280.2n 0.31698 295n 0.31698 295.2n 0.39905
+ 310n 0.39905 310.2n 0.50238 325n 0.50238 325.2n 0.63246 340n 0.63246)
BS SRCOC 0 V = v(AMP) * sin(2 * 3.14159265358979 * 1.7e9 * time)
RS SRCOC SRC 50
XANT ANT pa_antenna

* supplies, transmit mode
VDDB VDD 0 {vdd}
VPAB VDD_PA 0 {vdd_pa}
VEN ENS 0 pwl(0 0 2n 0 3n {vdd})
VTE TES 0 0
VTCK TCKS 0 0

XB SRC ANT ENS TES TCKS TEST VDD VDD_PA pa_board

.save v(SRCOC) v(ANT) v(xb.xtop.g) v(xb.xtop.cas) v(xb.xtop.d) v(xb.xtop.xout.x1_x) v(VDD) v(VDD_PA)
+ i(VDDB) i(VPAB) l.xb.lbpa#branch
.tran 20p 340n 0 20p

.control
run
let src = v(srcoc)
let ant = v(ant)
let gate = v(xb.xtop.g)
let cas = v(xb.xtop.cas)
let drain = v(xb.xtop.d)
let vx = v(xb.xtop.xout.x1_x)
* chip current in the VDD_PA bonds, so the board decoupling is left out
let ipa = l.xb.lbpa#branch
let pdc = -v(vdd) * i(vddb) - v(vdd_pa) * i(vpab)
set wr_singlescale
set wr_vecnames
wrdata p1db.dat src ant gate cas drain vx pdc ipa
.endc
.end
