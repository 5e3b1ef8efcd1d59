PA detector in DC test mode, antenna power stepped through 0 to 10 dBm at 1.7 GHz
.include benches/board.spice

* RF source: 150 ns off, then eight 25 ns steps from -22 to -8 dBm available
* The schedule is the one that pa.detector assumes (IDLE, STEP, STEPS).
VENV AMP 0 pwl(0 0 150n 0 150.2n 0.050238 175n 0.050238 175.2n 0.063246 200n 0.063246
+ 200.2n 0.079621 225n 0.079621 225.2n 0.100237 250n 0.100237 250.2n 0.126191 275n 0.126191
+ 275.2n 0.158866 300n 0.158866 300.2n 0.2 325n 0.2 325.2n 0.251785 350n 0.251785)
BS SRCOC 0 V = v(AMP) * sin(2 * 3.14159265358979 * 1.7e9 * time)
RS SRCOC SRC 50
XANT ANT pa_antenna

* supplies, DC test mode
VDDB VDD 0 {vdd}
VPAB VDD_PA 0 {vdd_pa}
VEN ENS 0 pwl(0 0 2n 0 3n {vdd})
VTE TES 0 pwl(0 0 2n 0 3n {vdd})
VTCK TCKS 0 0

XBOARD SRC ANT ENS TES TCKS TEST VDD VDD_PA pa_board

.save v(ANT) v(xboard.xtop.vdet) v(xboard.xtop.vref)
.tran 10p 350n 0 10p

.control
run
let ant = v(ant)
let vdet = v(xboard.xtop.vdet)
let vref = v(xboard.xtop.vref)
set wr_singlescale
set wr_vecnames
wrdata detector.dat ant vdet vref
.endc
.end
