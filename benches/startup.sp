PA start-up: both supplies ramp in 1 us with EN high and TEST_EN low
.include benches/board.spice

VS SRCOC 0 0
RS SRCOC SRC 50
XANT ANT pa_antenna

VDDB VDD 0 pwl(0 0 1u {vdd})
VPAB VDD_PA 0 pwl(0 0 1u {vdd_pa})
VTE TES 0 0
VTCK TCKS 0 0

* EN is tied to the 1.8 V supply on the board
XB SRC ANT VDD TES TCKS TEST VDD VDD_PA pa_board

.save v(VDD) v(VDD_PA) l.xb.lbpa#branch v(xb.xtop.xout.x1_x)
.tran 0.1n 2u 0 0.5n

.control
run
let vdd = v(vdd)
let vddpa = v(vdd_pa)
* chip current in the VDD_PA bonds, so the board decoupling's charge is left out
let ipa = l.xb.lbpa#branch
let vx = v(xb.xtop.xout.x1_x)
let vx_max_v = vecmax(vx)
echo "vx_max_v = $&vx_max_v"
set wr_singlescale
set wr_vecnames
wrdata startup.dat vdd vddpa ipa
.endc
.end
