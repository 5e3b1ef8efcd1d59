* pa_cmp: window thresholds, decision time and supply current at a 100 MHz strobe

* supplies and logic inputs, 1 ns edges
VDD VDD 0 {vdd}
VSS VSS 0 0
VEN ENS 0 PWL(0 0 10n 0 11n {vdd} 2820n {vdd} 2821n 0)
REN ENS EN 50
VSTB STBS 0 PULSE(0 {vdd} 5n 1n 1n 4n 10n)
RSTB STBS STROBE 50

* reading and common mode
* Fixed readings 0, 20, 28, 90, 100 and 150 mV, 40 ns each from 20 ns, at the
* detector's own common mode (VDD - 0.9 V), at 0.6 V and at VDD - 0.7 V, then
* at each common mode a ramp from 10 to 40 mV and one from 80 to 115 mV at
* 0.1 mV/ns, one strobe a millivolt.
.param cm_mid = {vdd - 0.9}
.param cm_low = 0.6
.param cm_high = {vdd - 0.7}
VR R 0 PWL(
+ 0n 0m 20n 0m 21n 0m 60n 0m 61n 20m 100n 20m 101n 28m 140n 28m 141n 90m
+ 180n 90m 181n 100m 220n 100m 221n 150m 260n 150m 261n 0m 300n 0m 301n 20m
+ 340n 20m 341n 28m 380n 28m 381n 90m 420n 90m 421n 100m 460n 100m 461n 150m
+ 500n 150m 501n 0m 540n 0m 541n 20m 580n 20m 581n 28m 620n 28m 621n 90m
+ 660n 90m 661n 100m 700n 100m 701n 150m 740n 150m 741n 10m 760n 10m
+ 1060n 40m 1061n 80m 1080n 80m 1430n 115m 1431n 10m 1450n 10m 1750n 40m
+ 1751n 80m 1770n 80m 2120n 115m 2121n 10m 2140n 10m 2440n 40m 2441n 80m
+ 2460n 80m 2810n 115m)
VCM CM 0 PWL(0n {cm_mid} 260n {cm_mid} 261n {cm_low} 500n {cm_low}
+ 501n {cm_high} 740n {cm_high} 741n {cm_mid} 1430n {cm_mid} 1431n {cm_low}
+ 2120n {cm_low} 2121n {cm_high})

* detector outputs, 10 kohm behind its 0.2 pF filter capacitors
BREF SREF 0 V = v(CM) + v(R)/2
BDET SDET 0 V = v(CM) - v(R)/2
RREF SREF VREF 10k
RDET SDET VDET 10k
CREF VREF 0 0.2p
CDET VDET 0 0.2p

XCMP VDET VREF STROBE EN LOW HIGH VDD VSS pa_cmp
CLOW LOW 0 5f
CHIGH HIGH 0 5f

.tran 0.05n 2930n
.save v(VDD) v(R) v(CM) v(STROBE) v(LOW) v(HIGH) v(EN) i(VDD)

.control
run
meas tran vdd_now find v(VDD) at=1n
let half = vdd_now/2

* fixed readings, outputs sampled at the end of each 40 ns step
compose explow  values 1 1 0 0 0 0
compose exphigh values 0 0 0 0 1 1
let wrong = 0
let k = 0
while k < 18
  let tcheck = 20n + 40n*k + 38n
  let j = k - 6*floor(k/6)
  let low_now = -1
  let high_now = -1
  meas tran low_now find v(LOW) at=$&tcheck
  meas tran high_now find v(HIGH) at=$&tcheck
  let low_bit = low_now gt half
  let high_bit = high_now gt half
  if low_now lt -0.5 or high_now lt -0.5
    let wrong = wrong + 1
  end
  if low_bit ne explow[$&j] or high_bit ne exphigh[$&j]
    let wrong = wrong + 1
    echo "wrong decision at step $&k: LOW $&low_bit HIGH $&high_bit"
  end
  let k = k + 1
end

* decision time, output edge less the strobe edge before it
let decide_worst = 0
compose starts values 100n 180n 260n 340n 420n 500n 580n 660n
let k = 0
while k < 8
  let tstart = starts[$&k]
  let tout = -1
  if k eq 2 or k eq 5
    meas tran tout when v(LOW)=half rise=1 td=$&tstart
  else
    if k eq 0 or k eq 3 or k eq 6
      meas tran tout when v(LOW)=half fall=1 td=$&tstart
    else
      meas tran tout when v(HIGH)=half rise=1 td=$&tstart
    end
  end
  let since = tout - 5.5n - 10n*floor((tout - 5.5n)/10n)
  if tout lt -0.5
    let wrong = wrong + 1
  end
  if since gt decide_worst
    let decide_worst = since
  end
  let k = k + 1
end

* thresholds from the ramps, reading when the output changes
let tlow_mid = -1
let thigh_mid = -1
let tlow_lo = -1
let thigh_lo = -1
let tlow_hi = -1
let thigh_hi = -1
meas tran tlow_mid when v(LOW)=half fall=1 td=760n
meas tran thigh_mid when v(HIGH)=half rise=1 td=1080n
meas tran tlow_lo when v(LOW)=half fall=1 td=1450n
meas tran thigh_lo when v(HIGH)=half rise=1 td=1770n
meas tran tlow_hi when v(LOW)=half fall=1 td=2140n
meas tran thigh_hi when v(HIGH)=half rise=1 td=2460n
if tlow_mid lt 760n or tlow_mid gt 1060n or thigh_mid lt 1080n or thigh_mid gt 1430n
  let wrong = wrong + 1
  echo "no threshold found at the middle common mode"
end
if tlow_lo lt 1450n or tlow_lo gt 1750n or thigh_lo lt 1770n or thigh_lo gt 2120n
  let wrong = wrong + 1
  echo "no threshold found at the low common mode"
end
if tlow_hi lt 2140n or tlow_hi gt 2440n or thigh_hi lt 2460n or thigh_hi gt 2810n
  let wrong = wrong + 1
  echo "no threshold found at the high common mode"
end
meas tran rlow_mid find v(R) at=tlow_mid
meas tran rhigh_mid find v(R) at=thigh_mid
meas tran rlow_lo find v(R) at=tlow_lo
meas tran rhigh_lo find v(R) at=thigh_lo
meas tran rlow_hi find v(R) at=tlow_hi
meas tran rhigh_hi find v(R) at=thigh_hi

* supply current, strobing at every reading, then powered down
meas tran iavg avg i(VDD) from=20n to=740n
meas tran ipd avg i(VDD) from=2870n to=2920n
meas tran low_off find v(LOW) at=2920n
meas tran high_off find v(HIGH) at=2920n
if low_off gt 0.1 or high_off gt 0.1
  let wrong = wrong + 1
  echo "outputs not low in power-down"
end

let thr_low_mv = rlow_mid*1000
let thr_high_mv = rhigh_mid*1000
let thr_low_cm_lo_mv = rlow_lo*1000
let thr_high_cm_lo_mv = rhigh_lo*1000
let thr_low_cm_hi_mv = rlow_hi*1000
let thr_high_cm_hi_mv = rhigh_hi*1000
let decide_ns = decide_worst*1e9
let i_cmp_ua = -iavg*1e6
let i_cmp_pd_ua = -ipd*1e6
let cmp_ok = wrong eq 0
echo "thr_low_mv = $&thr_low_mv"
echo "thr_high_mv = $&thr_high_mv"
echo "thr_low_cm_lo_mv = $&thr_low_cm_lo_mv"
echo "thr_high_cm_lo_mv = $&thr_high_cm_lo_mv"
echo "thr_low_cm_hi_mv = $&thr_low_cm_hi_mv"
echo "thr_high_cm_hi_mv = $&thr_high_cm_hi_mv"
echo "decide_ns = $&decide_ns"
echo "i_cmp_ua = $&i_cmp_ua"
echo "i_cmp_pd_ua = $&i_cmp_pd_ua"
echo "cmp_ok = $&cmp_ok"
.endc

.end
