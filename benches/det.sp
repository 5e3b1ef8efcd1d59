* det: pa_det alone, drain amplitude stepped through 0 to 10 dBm on the drain scale at 1.7 GHz

* pa_det is the wrapper around the drawn pa_det_core, not a cell of the library
.include spice/pa_det.spice

.param f0=1.7e9
.param vd0=0.2625
* 60 ns a step, because the preamplifier gates behind the comparator filters slow VDET down
.param tidle=40n tstep=60n tpd=100n
.param t1={tidle} t2={tidle+tstep} t3={tidle+2*tstep} t4={tidle+3*tstep}
.param t5={tidle+4*tstep} t6={tidle+5*tstep} t7={tidle+6*tstep} tend={tidle+7*tstep}

* supplies and enable
Vdd vdd 0 {vdd}
Ven en_src 0 PWL(0 {vdd} {tend} {vdd} {tend+1n} 0)
Ren en_src en 50

* stand-in for the reference: VBG through 10 kohm, and IDET = VBG / 60 kohm of res_high_po,
* mirrored into the pin so that it follows the resistor corner; both off in power-down
Vbg vbg_src 0 PWL(0 0.6 {tend} 0.6 {tend+1n} 0)
Rbg vbg_src vbg 10k
Cbg vbg 0 0.5p
Ebg vbg_copy 0 vbg 0 1
Vrref vbg_copy rref 0
Xrref rref 0 0 sky130_fd_pr__res_high_po w=1.41 l=258.9
Fidet idet 0 Vrref 1

* drain: DC at vdd_pa, amplitude descending from the 10 dBm level so the first step shows the settling
* P dBm on the drain scale is vd0*10^(P/20), vd0 taken as 0 dBm at the antenna
Vamp amp 0 PWL(0 0 {t1} 0
+ {t1+0.5n} {vd0*10**(10/20)} {t2} {vd0*10**(10/20)}
+ {t2+0.5n} {vd0*10**(8/20)} {t3} {vd0*10**(8/20)}
+ {t3+0.5n} {vd0*10**(6/20)} {t4} {vd0*10**(6/20)}
+ {t4+0.5n} {vd0*10**(5/20)} {t5} {vd0*10**(5/20)}
+ {t5+0.5n} {vd0*10**(4/20)} {t6} {vd0*10**(4/20)}
+ {t6+0.5n} {vd0*10**(2/20)} {t7} {vd0*10**(2/20)}
+ {t7+0.5n} {vd0} {tend} {vd0} {tend+0.5n} 0)
Bdrv dsrc 0 V=vdd_pa + v(amp)*sin(2*3.141592653589793*f0*time)
Rdrv dsrc d 32

* antenna voltage on the drain scale, so pa.detector can read this run
Bant ant 0 V=v(amp)/vd0*sqrt(0.1)*sin(2*3.141592653589793*f0*time)

Xdet d en idet vdet vref vlo vhi vdd 0 pa_det

* comparator inputs as load: 20 kohm, 50 fF and a preamplifier input gate, two on each
* output (the gate counted at 0.3 pF, its C_gg at tt); the test mux's input on VDET and
* wires on VREF
Rcd1 vdet cd1 20k
Rcd2 vdet cd2 20k
Rcl1 vlo cl1 20k
Rcl2 vlo cl2 20k
Rch1 vhi ch1 20k
Rch2 vhi ch2 20k
Ccd1 cd1 0 350f
Ccd2 cd2 0 350f
Ccl1 cl1 0 350f
Ccl2 cl2 0 350f
Cch1 ch1 0 350f
Cch2 ch2 0 350f
Cldd vdet 0 20f
Clr vref 0 20f

.tran 5p {tend+tpd} 0 5p
.csparam t1={t1} t2={t2} t3={t3} t4={t4} t5={t5} t6={t6} t7={t7} tend={tend} tpd={tpd}
.save v(vdet) v(vref) v(vlo) v(vhi) v(xdet.xcore.g) v(xdet.b) v(idet) i(vdd) v(amp) v(ant)

.control
run
let r = v(vref) - v(vdet)
let idd = -i(vdd)
let ant = v(ant)
let vdet = v(vdet)
let vref = v(vref)
set wr_singlescale
set wr_vecnames
wrdata detector.dat ant vdet vref

* readings over the last ten cycles of each step, less the idle reading
let span = 10/1.7e9
let stops = vector(8)
let stops[0] = t1
let stops[1] = t2
let stops[2] = t3
let stops[3] = t4
let stops[4] = t5
let stops[5] = t6
let stops[6] = t7
let stops[7] = tend
let readings = vector(8)
let index = 0
repeat 8
  let stop = stops[index]
  let start = stop - span
  meas tran reading avg r from=$&start to=$&stop
  let readings[index] = reading
  let index = index + 1
end
let r_idle = readings[0]
let r10 = readings[1] - r_idle
let r8 = readings[2] - r_idle
let r6 = readings[3] - r_idle
let r5 = readings[4] - r_idle
let r4 = readings[5] - r_idle
let r2 = readings[6] - r_idle
let r0 = readings[7] - r_idle

* square law against the run's own 5 dBm reading
let e10 = 10*log10(r10/r5) - 5
let e8 = 10*log10(r8/r5) - 3
let e6 = 10*log10(r6/r5) - 1
let e4 = 10*log10(r4/r5) + 1
let e2 = 10*log10(r2/r5) + 3
let e0 = 10*log10(r0/r5) + 5
let law = max(abs(e10), abs(e8))
let law = max(law, abs(e6))
let law = max(law, abs(e4))
let law = max(law, abs(e2))
let law = max(law, abs(e0))

* common mode, ripple and gate range
let start = t1 - span
meas tran vdet_idle avg v(vdet) from=$&start to=$&t1
meas tran vref_idle avg v(vref) from=$&start to=$&t1
meas tran vlo_idle avg v(vlo) from=$&start to=$&t1
meas tran vhi_idle avg v(vhi) from=$&start to=$&t1
meas tran bias_idle avg v(xdet.b) from=$&start to=$&t1
meas tran idet_pin avg v(idet) from=$&start to=$&t1
meas tran idd_on avg idd from=$&start to=$&t1
let start = t2 - span
meas tran vdet_10 avg v(vdet) from=$&start to=$&t2
meas tran ripple pp r from=$&start to=$&t2
meas tran vg_max max v(xdet.xcore.g) from=$&t1 to=$&tend
meas tran vg_min min v(xdet.xcore.g) from=$&t1 to=$&tend

* settling of the first step, cycle by cycle, into 2 % of its reading
let period = 1/1.7e9
let final = readings[1]
let band = 0.02*r10
let settle = 0
let stop = t1
repeat 100
  let start = stop
  let stop = start + period
  meas tran cycle avg r from=$&start to=$&stop
  if abs(cycle - final) > band
    let settle = stop - t1
  end
end

* power-down
let stop = tend + tpd
let start = stop - 20e-9
meas tran idd_off avg idd from=$&start to=$&stop
meas tran vdet_off avg v(vdet) from=$&start to=$&stop
meas tran vref_off avg v(vref) from=$&start to=$&stop

let r0_mv = r0*1000
let r2_mv = r2*1000
let r4_mv = r4*1000
let r5_mv = r5*1000
let r6_mv = r6*1000
let r8_mv = r8*1000
let r10_mv = r10*1000
let ripple_mv = ripple*1000
let edge_low_mv = (vdet_idle - vlo_idle)*1000
let edge_high_mv = (vdet_idle - vhi_idle)*1000
let settle_ns = settle*1e9
let idd_ua = idd_on*1e6
let ipd_ua = idd_off*1e6
echo "r0_mv = $&r0_mv"
echo "r2_mv = $&r2_mv"
echo "r4_mv = $&r4_mv"
echo "r5_mv = $&r5_mv"
echo "r6_mv = $&r6_mv"
echo "r8_mv = $&r8_mv"
echo "r10_mv = $&r10_mv"
echo "law_err_db = $&law"
echo "law_err_0dbm_db = $&e0"
echo "law_err_10dbm_db = $&e10"
echo "vdet_idle_v = $&vdet_idle"
echo "vref_idle_v = $&vref_idle"
echo "vdet_10dbm_v = $&vdet_10"
echo "edge_low_mv = $&edge_low_mv"
echo "edge_high_mv = $&edge_high_mv"
echo "bias_v = $&bias_idle"
echo "idet_pin_v = $&idet_pin"
echo "ripple_mv = $&ripple_mv"
echo "vg_max_v = $&vg_max"
echo "vg_min_v = $&vg_min"
echo "settle_ns = $&settle_ns"
echo "idd_ua = $&idd_ua"
echo "ipd_ua = $&ipd_ua"
echo "vdet_off_v = $&vdet_off"
echo "vref_off_v = $&vref_off"
.endc

.end
