* window: pa_det and pa_cmp together, drain amplitude ramped across each window edge at 1.7 GHz

* pa_det is the wrapper around the drawn pa_det_core, not a cell of the library
.include spice/pa_det.spice

.param f0=1.7e9
.param vd0=0.2625

* supplies and enable
Vdd vdd 0 {vdd}
Ven en_src 0 {vdd}
Ren en_src en 50

* reference and its other users, a PMOS diode on each sink and the gates on VBG
Xref en idrv ibias idet icmp vbg vdd 0 pa_ref
Xudrv idrv idrv vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.5 ps=23
Xubias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.5 ps=23
Xucmp icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cvbg vbg 0 0.5p

* strobe, 100 MHz with 1 ns edges
Vstb stb_src 0 PULSE(0 {vdd} 5n 1n 1n 4n 10n)
Rstb stb_src strobe 50

* drive in dBm on the drain scale, and RF on
* RF off to 60 ns, 6 dBm to 160 ns, then 0 to 6 dBm and back at 0.2 dB a
* strobe across the low edge, and 6 to 12 dBm and back across the high edge. Each edge is
* the mean of the level where its bit changes going up and where it changes coming down,
* so the delay of the detector and the strobe cancels.
Vpow pdb 0 PWL(0 6 160n 6 161n 0 200n 0 500n 6 800n 0 801n 6 820n 6 1120n 12 1420n 6)
Von rf_on 0 PWL(0 0 60n 0 60.5n 1)
Bamp amp 0 V = v(rf_on)*vd0*pow(10, v(pdb)/20)

* drain: DC at vdd_pa, vd0 peak taken as 0 dBm at the antenna, through 32 ohm
Bdrv dsrc 0 V = vdd_pa + v(amp)*sin(2*3.141592653589793*f0*time)
Rdrv dsrc d 32

Xdet d en idet vdet vref vlo vhi vdd 0 pa_det
Xcmp vdet vlo vhi strobe en low high vdd 0 pa_cmp

* test mux input and wires on the detector outputs, the logic's pins on LOW and HIGH
Cldd vdet 0 20f
Clr vref 0 20f
Clow low 0 5f
Chigh high 0 5f

.tran 10p 1430n 0 10p
.csparam vddc={vdd}
.save v(vdet) v(vref) v(low) v(high) v(pdb) v(amp)

.control
run
let tran_end = time[length(time) - 1]
let half = vddc/2
let r = v(vref) - v(vdet)

* bits and reading at idle and at the test drive, read over two whole strobe periods
meas tran r_idle avg r from=38n to=58n
meas tran r_test avg r from=138n to=158n
meas tran low_idle find v(low) at=59n
meas tran high_idle find v(high) at=59n
meas tran low_test find v(low) at=159n
meas tran high_test find v(high) at=159n
* a run that stopped early counts as wrong
let wrong = 1
if tran_end ge 1429n
  let wrong = 0
end
if low_idle lt half or high_idle gt half
  let wrong = wrong + 1
  echo "idle reading not flagged LOW"
end
if low_test gt half or high_test gt half
  let wrong = wrong + 1
  echo "test drive not read as a pass"
end

* edges from the ramps
meas tran t_low_up when v(low)=half fall=1 td=200n
meas tran t_low_down when v(low)=half rise=1 td=500n
meas tran t_high_up when v(high)=half rise=1 td=820n
meas tran t_high_down when v(high)=half fall=1 td=1120n
if t_low_up gt 500n or t_low_down gt 800n
  let wrong = wrong + 1
  echo "low edge not between 0 and 6 dBm"
end
if t_high_up gt 1120n or t_high_down gt 1420n
  let wrong = wrong + 1
  echo "high edge not between 6 and 12 dBm"
end
meas tran p_low_up find v(pdb) at=t_low_up
meas tran p_low_down find v(pdb) at=t_low_down
meas tran p_high_up find v(pdb) at=t_high_up
meas tran p_high_down find v(pdb) at=t_high_down

let window_low_dbm = (p_low_up + p_low_down)/2
let window_high_dbm = (p_high_up + p_high_down)/2
let window_low_lag_db = (p_low_up - p_low_down)/2
let window_high_lag_db = (p_high_up - p_high_down)/2
let reading_test_mv = (r_test - r_idle)*1000
let reading_idle_mv = r_idle*1000
let window_ok = wrong eq 0
echo "window_low_dbm = $&window_low_dbm"
echo "window_high_dbm = $&window_high_dbm"
echo "window_low_lag_db = $&window_low_lag_db"
echo "window_high_lag_db = $&window_high_lag_db"
echo "reading_test_mv = $&reading_test_mv"
echo "reading_idle_mv = $&reading_idle_mv"
echo "window_ok = $&window_ok"
.endc

.end
