PA detector in DC test mode, antenna power stepped through 0 to 10 dBm at 1.7 GHz
.include benches/board.spice

* RF source: 250 ns off, then 14 steps of 25 ns from -27 to -7.5 dBm available, 1.5 dB apart,
* so that at least six fall within 0 to 10 dBm out whatever the corner's gain.
* The schedule is the one that pa.detector assumes (IDLE, STEP, STEPS).
VENV AMP 0 pwl(0 0 250n 0 250.2n 0.028251 275n 0.028251 275.2n 0.033576 300n 0.033576
+ 300.2n 0.039905 325n 0.039905 325.2n 0.047427 350n 0.047427 350.2n 0.056368 375n 0.056368
+ 375.2n 0.066993 400n 0.066993 400.2n 0.079621 425n 0.079621 425.2n 0.094630 450n 0.094630
+ 450.2n 0.112468 475n 0.112468 475.2n 0.133669 500n 0.133669 500.2n 0.158866 525n 0.158866
+ 525.2n 0.188812 550n 0.188812 550.2n 0.224404 575n 0.224404 575.2n 0.266704 600n 0.266704)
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
.tran 20p 600n 0 20p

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
