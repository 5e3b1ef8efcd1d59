PA output P1dB at one band frequency, stepped-amplitude transient from -40 dBm available
.include benches/board.spice

* RF source at {freq}: 40 ns idle, then fourteen 25 ns steps of available power,
* -40 and -30 dBm for the small-signal gain, then -22 to 0 dBm in 2 dB steps
VENV AMP 0 pwl(0 0 40n 0 40.2n 0.0063246 65n 0.0063246 65.2n 0.02000 90n 0.02000 90.2n 0.05024
+ 115n 0.05024 115.2n 0.06325 140n 0.06325 140.2n 0.07962 165n 0.07962 165.2n 0.10024 190n 0.10024
+ 190.2n 0.12619 215n 0.12619 215.2n 0.15887 240n 0.15887 240.2n 0.20000 265n 0.20000 265.2n
+ 0.25179 290n 0.25179 290.2n 0.31698 315n 0.31698 315.2n 0.39905 340n 0.39905 340.2n 0.50238
+ 365n 0.50238 365.2n 0.63246 390n 0.63246)
BS SRCOC 0 V = v(AMP) * sin(2 * 3.14159265358979 * {freq} * time)
RS SRCOC SRC 50
XANT ANT pa_antenna

* supplies, transmit mode from the operating point
VDDB VDD 0 {vdd}
VPAB VDD_PA 0 {vdd_pa}
VEN ENS 0 {vdd}
VTE TES 0 0
VTCK TCKS 0 0

XB SRC ANT ENS TES TCKS TEST VDD VDD_PA pa_board

.save v(SRCOC) v(ANT) v(xb.xtop.g) v(xb.xtop.cas) v(xb.xtop.d) v(xb.xtop.xout.x1_x) v(VDD) v(VDD_PA)
+ i(VDDB) i(VPAB) l.xb.lbpa#branch
+ v(xb.xtop.xout.cxr) v(xb.xtop.xdet.xcore.tap)
.tran 20p 390n 0 20p

.control
run
let src = v(srcoc)
let ant = v(ant)
let gate = v(xb.xtop.g)
let cas = v(xb.xtop.cas)
let drain = v(xb.xtop.d)
let vx = v(xb.xtop.xout.x1_x)
let ipa = l.xb.lbpa#branch
let pdc = -v(vdd) * i(vddb) - v(vdd_pa) * i(vpab)
let mim_cx = drain - v(xb.xtop.xout.cxr)
let mim_tap = drain - v(xb.xtop.xdet.xcore.tap)
set wr_singlescale
set wr_vecnames
wrdata p1db.dat src ant gate cas drain vx pdc ipa mim_cx mim_tap
.endc
.end
