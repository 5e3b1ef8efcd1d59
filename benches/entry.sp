PA self-test entered straight from power-down, the tester's first entry
.include benches/board.spice

* RF at the test drive from the start, off after the second strobe
VENV AMP 0 pwl(0 0.12103 272n 0.12103 272.2n 0)
BS SRCOC 0 V = v(AMP) * sin(2 * 3.14159265358979 * 1.7e9 * time)
RS SRCOC SRC 50
XANT ANT pa_antenna

* Supplies up and both mode pins low from the start, so the run opens in
* power-down. TEST_EN rises with EN low in the middle of TCK's low half.
VDDB VDD 0 {vdd}
VPAB VDD_PA 0 {vdd_pa}
VEN ENS 0 0
VTE TES 0 pwl(0 0 12.5n 0 13.5n {vdd})
VTCK TCKS 0 pulse(0 {vdd} 5n 1n 1n 4n 10n)

XB SRC ANT ENS TES TCKS TEST VDD VDD_PA pa_board

.save v(TEST) v(xb.tckp) v(xb.xtop.strobe) v(xb.xtop.pa_en) v(xb.xtop.low) v(xb.xtop.high)

.param tstop=430n
.csparam stop_time={tstop}
.csparam vddc={vdd}
.tran 40p {tstop} 0 40p

.control
run
source benches/ran_to_end.ctl
let half = vddc / 2

* power-down before the entry: TEST, PA_EN and the comparator low
meas tran test_pd find v(test) at=12n
meas tran pa_en_pd find v(xb.xtop.pa_en) at=12n
meas tran low_pd find v(xb.xtop.low) at=12n
meas tran high_pd find v(xb.xtop.high) at=12n

let fails = 1 - ran_to_end
if test_pd > 0.1
  let fails = fails + 1
end
if pa_en_pd > half
  let fails = fails + 1
end
if low_pd > half
  let fails = fails + 1
end
if high_pd > half
  let fails = fails + 1
end

* pa.post entry reads the stream on TEST
let tck = v(xb.tckp)
let strobe = v(xb.xtop.strobe)
set wr_singlescale
set wr_vecnames
wrdata entry.dat tck test strobe
echo "entry_dc_fails = $&fails"
.endc
.end
