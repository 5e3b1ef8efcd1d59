PA whole circuit: DC test at four drives, then self-test after a change from DC test
.include benches/board.spice

* RF envelope: test drive, off, 10 dB low, 6 dB high, then the test drive
* again for self-test until RF goes off while frame 1 shifts. The test drive
* is -14.35 dBm available, 7.6 dBm on the antenna at typical. The reading at
* the test drive sits about 0.9 dB above the low edge at fast and below the
* high edge at slow, and the 6 dB high case as far above the high edge at
* fast, which is the most that one drive gives across the corners. RF off is
* held longest in DC test because TEST has the tester's 10 pF to follow.
VENV AMP 0 pwl(0 0.12103 80n 0.12103 80.2n 0 160n 0 160.2n 0.038275 220n 0.038275
+ 220.2n 0.24149 280n 0.24149 280.2n 0.12103 534n 0.12103 534.2n 0)
BS SRCOC 0 V = v(AMP) * sin(2 * 3.14159265358979 * 1.7e9 * time)
RS SRCOC SRC 50
XANT ANT pa_antenna

* The run starts at the operating point in DC test. The entry deck starts in
* power-down and covers the wake.
* EN falls at 282 ns into self-test, mid-way through TCK's low half, since a
* change of the mode pins on a TCK edge can leave a runt clock pulse.
VDDB VDD 0 {vdd}
VPAB VDD_PA 0 {vdd_pa}
VEN ENS 0 pwl(0 {vdd} 281.5n {vdd} 282.5n 0)
VTE TES 0 {vdd}
VTCK TCKS 0 pulse(0 {vdd} 5n 1n 1n 4n 10n)

XB SRC ANT ENS TES TCKS TEST VDD VDD_PA pa_board

.save v(ANT) v(TEST) v(xb.tckp) v(xb.xtop.strobe) v(xb.xtop.vdet) v(xb.xtop.vref)
+ v(xb.xtop.low) v(xb.xtop.high)

* 50 ps steps, 12 a cycle
.param tstop=700n
.csparam stop_time={tstop}
.csparam vddc={vdd}
.tran 50p {tstop} 0 50p

.control
run
let half = vddc / 2
let low = v(xb.xtop.low)
let high = v(xb.xtop.high)
let reading = v(xb.xtop.vref) - v(xb.xtop.vdet)
let test_error = v(test) - v(xb.xtop.vdet)

* comparator outputs before the first strobe of the next span; readings over two
* whole strobe periods, since each strobe kicks VDET
meas tran low_drive find low at=84n
meas tran high_drive find high at=84n
meas tran low_off find low at=164n
meas tran high_off find high at=164n
meas tran low_weak find low at=224n
meas tran high_weak find high at=224n
meas tran low_strong find low at=284n
meas tran high_strong find high at=284n

* detector readings and TEST against VDET
meas tran reading_drive avg reading from=58n to=78n
meas tran reading_off avg reading from=138n to=158n
meas tran reading_weak avg reading from=198n to=218n
meas tran reading_strong avg reading from=258n to=278n
meas tran test_offset avg test_error from=58n to=78n
meas tran test_drive avg v(test) from=58n to=78n
meas tran test_off avg v(test) from=138n to=158n
meas tran vdet_drive avg v(xb.xtop.vdet) from=58n to=78n
meas tran vdet_off avg v(xb.xtop.vdet) from=138n to=158n

* output at the test drive, 76 whole cycles
meas tran vant_rms rms v(ant) from=33.294n to=78n
let pout_dbm = 10 * log10(vant_rms^2 / 50 / 1e-3)

* verdict
source benches/ran_to_end.ctl
let fails = 1 - ran_to_end
if low_drive > half
  let fails = fails + 1
end
if high_drive > half
  let fails = fails + 1
end
if low_off < half
  let fails = fails + 1
end
if high_off > half
  let fails = fails + 1
end
if low_weak < half
  let fails = fails + 1
end
if high_weak > half
  let fails = fails + 1
end
if low_strong > half
  let fails = fails + 1
end
if high_strong < half
  let fails = fails + 1
end
* The tester takes TEST with RF on less TEST with RF off, so that change must
* follow VDET's; a static offset only has to keep TEST near VDET.
let test_step_error = (test_drive - test_off) - (vdet_drive - vdet_off)
if abs(test_step_error) > 1e-3
  let fails = fails + 1
end
if abs(test_offset) > 20e-3
  let fails = fails + 1
end

* self-test: pa.post top reads the stream on TEST
let tck = v(xb.tckp)
let strobe = v(xb.xtop.strobe)
set wr_singlescale
set wr_vecnames
wrdata top.dat tck test strobe

let reading_drive_mv = reading_drive * 1e3
let reading_off_mv = reading_off * 1e3
let reading_weak_mv = reading_weak * 1e3
let reading_strong_mv = reading_strong * 1e3
let test_offset_mv = test_offset * 1e3
echo "pout_dbm = $&pout_dbm"
echo "reading_drive_mv = $&reading_drive_mv"
echo "reading_off_mv = $&reading_off_mv"
echo "reading_weak_mv = $&reading_weak_mv"
echo "reading_strong_mv = $&reading_strong_mv"
echo "test_offset_mv = $&test_offset_mv"
let test_step_error_mv = test_step_error * 1e3
echo "test_step_error_mv = $&test_step_error_mv"
echo "dc_test_fails = $&fails"
.endc
.end
