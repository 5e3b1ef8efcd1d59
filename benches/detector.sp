PA detector in DC test mode, antenna power stepped through 0 to 10 dBm at 1.7 GHz
.include benches/board.spice

* RF source: 130 ns off, then 14 steps of 25 ns from -27 to -7.5 dBm available, 1.5 dB apart,
* so that at least six fall within 0 to 10 dBm out whatever the corner's gain.
* The schedule is the one that pa.detector assumes (IDLE, STEP, STEPS).
VENV AMP 0 pwl(0 0 130n 0 130.2n 0.028251 155n 0.028251 155.2n 0.033576 180n 0.033576
+ 180.2n 0.039905 205n 0.039905 205.2n 0.047427 230n 0.047427 230.2n 0.056368 255n 0.056368
+ 255.2n 0.066993 280n 0.066993 280.2n 0.079621 305n 0.079621 305.2n 0.094630 330n 0.094630
+ 330.2n 0.112468 355n 0.112468 355.2n 0.133669 380n 0.133669 380.2n 0.158866 405n 0.158866
+ 405.2n 0.188812 430n 0.188812 430.2n 0.224404 455n 0.224404 455.2n 0.266704 480n 0.266704)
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
.tran 20p 480n 0 20p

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
