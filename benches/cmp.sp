* pa_cmp: window edges, hysteresis, decision time and supply current at a 100 MHz strobe

* supplies and logic inputs, 1 ns edges
VDD VDD 0 {vdd}
VSS VSS 0 0
VEN ENS 0 PWL(0 0 10n 0 11n {vdd} 8620n {vdd} 8621n 0)
REN ENS EN 50
VSTB STBS 0 PULSE(0 {vdd} 5n 1n 1n 4n 10n)
RSTB STBS STROBE 50

* reading r and common mode
* The window outputs stand at VLO = CM - 20 mV and VHI = CM - 60 mV, and VDET = CM - r.
* Fixed readings 0, 14, 26, 54, 66 and 100 mV, 40 ns each from 20 ns, at VDD - 0.9 V,
* at 0.6 V and at VDD - 0.7 V. Then at each common mode r ramps up through each edge
* and back, 0.2 mV a strobe over 12 mV, so the edges and their hysteresis are read to
* about 0.2 mV.
.param cm_mid = {vdd - 0.9}
.param cm_low = 0.6
.param cm_high = {vdd - 0.7}
VR R 0 PWL(
+ 0n 0m 20n 0m 21n 0m 60n 0m 61n 14m 100n 14m 101n 26m 140n 26m 141n 54m
+ 180n 54m 181n 66m 220n 66m 221n 100m 260n 100m 261n 0m 300n 0m 301n 14m
+ 340n 14m 341n 26m 380n 26m 381n 54m 420n 54m 421n 66m 460n 66m 461n 100m
+ 500n 100m 501n 0m 540n 0m 541n 14m 580n 14m 581n 26m 620n 26m 621n 54m
+ 660n 54m 661n 66m 700n 66m 701n 100m 740n 100m
+ 741n 14m 760n 14m 1360n 26m 1960n 14m 1961n 54m 1980n 54m 2580n 66m 3180n 54m
+ 3181n 14m 3200n 14m 3800n 26m 4400n 14m 4401n 54m 4420n 54m 5020n 66m 5620n 54m
+ 5621n 14m 5640n 14m 6240n 26m 6840n 14m 6841n 54m 6860n 54m 7460n 66m 8060n 54m)
VCM CM 0 PWL(0n {cm_mid} 260n {cm_mid} 261n {cm_low} 500n {cm_low}
+ 501n {cm_high} 740n {cm_high} 741n {cm_mid} 3180n {cm_mid} 3181n {cm_low}
+ 5620n {cm_low} 5621n {cm_high})

* detector outputs, each behind an output network like the detector's (load 9 kohm, 0.1 pF,
* then 7 kohm and 46 fF); held low in power-down as the detector holds them
BDET SDET 0 V = (v(CM) - v(R))*(v(EN) > 0.9)
BLO SLO 0 V = (v(CM) - 0.02)*(v(EN) > 0.9)
BHI SHI 0 V = (v(CM) - 0.06)*(v(EN) > 0.9)
RDET1 SDET XDET 9k
RLO1 SLO XLO 9k
RHI1 SHI XHI 9k
CDET1 XDET 0 0.1p
CLO1 XLO 0 0.1p
CHI1 XHI 0 0.1p
RDET2 XDET VDET 7k
RLO2 XLO VLO 7k
RHI2 XHI VHI 7k
CDET2 VDET 0 46f
CLO2 VLO 0 46f
CHI2 VHI 0 46f

XCMP VDET VLO VHI STROBE EN LOW HIGH VDD VSS pa_cmp

* the logic's input pins
CLOW LOW 0 5f
CHIGH HIGH 0 5f

.param tstop=8730n
.csparam stop_time={tstop}
.tran 0.05n {tstop}
.save v(VDD) v(R) v(CM) v(STROBE) v(LOW) v(HIGH) v(EN) i(VDD)

.control
run
source benches/ran_to_end.ctl
meas tran vdd_now find v(VDD) at=1n
let half = vdd_now/2

* fixed readings, outputs sampled at the end of each 40 ns step
compose explow  values 1 1 0 0 0 0
compose exphigh values 0 0 0 0 1 1
* a run that stopped early counts as wrong
let wrong = 1 - ran_to_end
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
  if k ne 6 and k ne 12
    if low_bit ne explow[$&j] or high_bit ne exphigh[$&j]
      let wrong = wrong + 1
      echo "wrong decision at step $&k: LOW $&low_bit HIGH $&high_bit"
    end
  end
  let k = k + 1
end

* Steps 6 and 12 follow common-mode jumps of 0.12 and 0.32 V in 1 ns, which
* the detector's outputs make only at a wake. They are judged by the time the
* outputs take to come right, against the sequencer's first strobe 170 ns
* after a wake, and not at the end of the step.
compose jumps values 261n 501n
let cm_recover = 0
let k = 0
while k < 2
  let tjump = jumps[$&k]
  let t_low_rise = -1
  let t_high_fall = -1
  meas tran t_low_rise when v(LOW)=half rise=1 td=$&tjump
  meas tran t_high_fall when v(HIGH)=half fall=1 td=$&tjump
  if t_low_rise lt tjump or t_high_fall lt tjump
    let cm_recover = 1u
    echo "no recovery after the common-mode jump at $&tjump"
  else
    let cm_recover = max(cm_recover, max(t_low_rise, t_high_fall) - tjump)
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

* edges from the ramps: reading where each output changes, going up and coming down
compose rampstart values 760n 3200n 5640n
let edge_low = vector(3)
let edge_high = vector(3)
let hyst_worst = 0
let k = 0
while k < 3
  let t0 = rampstart[$&k]
  let t1 = t0 + 600n
  let t2 = t0 + 1220n
  let t3 = t0 + 1820n
  let tlu = -1
  let tld = -1
  let thu = -1
  let thd = -1
  meas tran tlu when v(LOW)=half fall=1 td=$&t0
  meas tran tld when v(LOW)=half rise=1 td=$&t1
  meas tran thu when v(HIGH)=half rise=1 td=$&t2
  meas tran thd when v(HIGH)=half fall=1 td=$&t3
  if tlu lt t0 or tlu gt t1 or tld lt t1 or tld gt t0 + 1200n
    let wrong = wrong + 1
    echo "no low edge found on ramp $&k"
  end
  if thu lt t2 or thu gt t3 or thd lt t3 or thd gt t0 + 2420n
    let wrong = wrong + 1
    echo "no high edge found on ramp $&k"
  end
  meas tran rlu find v(R) at=tlu
  meas tran rld find v(R) at=tld
  meas tran rhu find v(R) at=thu
  meas tran rhd find v(R) at=thd
  let edge_low[k] = (rlu + rld)/2
  let edge_high[k] = (rhu + rhd)/2
  let hyst = max(abs(rlu - rld), abs(rhu - rhd))
  if hyst gt hyst_worst
    let hyst_worst = hyst
  end
  let k = k + 1
end

* supply current, strobing at every reading, then powered down
meas tran iavg avg i(VDD) from=20n to=740n
meas tran ipd avg i(VDD) from=8660n to=8720n
meas tran low_off find v(LOW) at=8720n
meas tran high_off find v(HIGH) at=8720n
if low_off gt 0.1 or high_off gt 0.1
  let wrong = wrong + 1
  echo "outputs not low in power-down"
end

* edges as the reading at which each output changes (ideally 20 and 60 mV)
let thr_low_mv = edge_low[0]*1000
let thr_high_mv = edge_high[0]*1000
let thr_low_cm_lo_mv = edge_low[1]*1000
let thr_high_cm_lo_mv = edge_high[1]*1000
let thr_low_cm_hi_mv = edge_low[2]*1000
let thr_high_cm_hi_mv = edge_high[2]*1000
let hyst_mv = hyst_worst*1000
let decide_ns = decide_worst*1e9
let cm_recover_ns = cm_recover*1e9
let i_cmp_ua = -iavg*1e6
let i_cmp_pd_ua = -ipd*1e6
let cmp_ok = wrong eq 0
echo "thr_low_mv = $&thr_low_mv"
echo "thr_high_mv = $&thr_high_mv"
echo "thr_low_cm_lo_mv = $&thr_low_cm_lo_mv"
echo "thr_high_cm_lo_mv = $&thr_high_cm_lo_mv"
echo "thr_low_cm_hi_mv = $&thr_low_cm_hi_mv"
echo "thr_high_cm_hi_mv = $&thr_high_cm_hi_mv"
echo "hyst_mv = $&hyst_mv"
echo "decide_ns = $&decide_ns"
echo "cm_recover_ns = $&cm_recover_ns"
echo "i_cmp_ua = $&i_cmp_ua"
echo "i_cmp_pd_ua = $&i_cmp_pd_ua"
echo "cmp_ok = $&cmp_ok"
.endc

.end
