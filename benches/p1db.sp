PA output P1dB at 1.7 GHz, stepped-amplitude transient
.include benches/board.spice

* RF source: 40 ns idle, one 15 ns step at -40 dBm available for the small-signal
* gain, then twelve 15 ns steps from -22 to 0 dBm
VENV AMP 0 pwl(0 0 40n 0 40.2n 0.0063246 55n 0.0063246 55.2n 0.050238 70n 0.050238 70.2n 0.063246
+ 85n 0.063246 85.2n 0.079621 100n 0.079621 100.2n 0.10024 115n 0.10024 115.2n 0.12619 130n 0.12619
+ 130.2n 0.15887 145n 0.15887 145.2n 0.2 160n 0.2 160.2n 0.25179 175n 0.25179 175.2n 0.31698 190n
+ 0.31698 190.2n 0.39905 205n 0.39905 205.2n 0.50238 220n 0.50238 220.2n 0.63246 235n 0.63246)
BS SRCOC 0 V = v(AMP) * sin(2 * 3.14159265358979 * 1.7e9 * time)
RS SRCOC SRC 50
XANT ANT pa_antenna

* supplies, transmit mode. EN is high from the start, so the run begins at the
* operating point and needs no wake-up span (the wakeup bench has the EN edge).
VDDB VDD 0 {vdd}
VPAB VDD_PA 0 {vdd_pa}
VEN ENS 0 {vdd}
VTE TES 0 0
VTCK TCKS 0 0

XB SRC ANT ENS TES TCKS TEST VDD VDD_PA pa_board

.save v(SRCOC) v(ANT) v(xb.xtop.g) v(xb.xtop.cas) v(xb.xtop.d) v(xb.xtop.xout.x1_x) v(VDD) v(VDD_PA)
+ i(VDDB) i(VPAB) l.xb.lbpa#branch
+ v(xb.xtop.xout.cxr) v(xb.xtop.xout.cbt) v(xb.vdd_pap) v(xb.vss_pap) v(xb.xtop.pad1)
+ v(xb.xtop.xdet.xcore.tap) v(xb.xtop.xdet.xcore.g)
.tran 20p 235n 0 20p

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

* MIMs on the RF side: C_X, the CAS bypass, the VDD_PA decaps and the detector tap
let mim_cx = drain - v(xb.xtop.xout.cxr)
let mim_cas = v(xb.xtop.xout.cbt) - v(xb.vss_pap)
let mim_decap = v(xb.vdd_pap) - v(xb.vss_pap)
let mim_decap_damped = v(xb.vdd_pap) - v(xb.xtop.pad1)
let mim_tap = drain - v(xb.xtop.xdet.xcore.tap)
let mim_tap_lower = v(xb.xtop.xdet.xcore.tap) - v(xb.xtop.xdet.xcore.g)
set wr_singlescale
set wr_vecnames
wrdata p1db.dat src ant gate cas drain vx pdc ipa mim_cx mim_cas mim_decap mim_decap_damped mim_tap mim_tap_lower
.endc
.end
