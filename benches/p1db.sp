PA output P1dB at 1.7 GHz, stepped-amplitude transient
.include benches/board.spice

* RF source: 40 ns idle, then twelve 15 ns steps from -22 to 0 dBm available
VENV AMP 0 pwl(0 0 40n 0 40.2n 0.05024 55n 0.05024 55.2n 0.06325 70n 0.06325 70.2n 0.07962
+ 85n 0.07962 85.2n 0.10024 100n 0.10024 100.2n 0.12619 115n 0.12619 115.2n 0.15887 130n 0.15887
+ 130.2n 0.20000 145n 0.20000 145.2n 0.25179 160n 0.25179 160.2n 0.31698 175n 0.31698 175.2n 0.39905
+ 190n 0.39905 190.2n 0.50238 205n 0.50238 205.2n 0.63246 220n 0.63246)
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
.tran 20p 220n 0 20p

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
