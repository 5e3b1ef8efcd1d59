PA test multiplexer: buffer settling, gain and loop phase margin into the tester load

* supplies and selects, ASEL rises at 100 ns
VDDM VDD 0 {vdd}
VAS ASS 0 pwl(0 0 99.5n 0 100.5n {vdd})
RAS ASS ASEL 50
VDS DSEL 0 0
VDA DATA 0 0

* detector behind its output resistance, 100 mV down at 600 ns and back at 1100 ns
.param vdet_dc = {vdd - 0.9}
VDT DETS 0 pwl(0 {vdet_dc} 599.5n {vdet_dc} 600.5n {vdet_dc - 0.1}
+ 1099.5n {vdet_dc - 0.1} 1100.5n {vdet_dc})
RDT DETS VDET 15k
CWVDET VDET 0 20f

* pin, bond wire and tester
XMUX ASEL DSEL DATA VDET TESTP VDD 0 pa_testmux
CWTEST TESTP 0 150f
LBT TESTP BT 1n
RBT BT TEST 0.1
RTESTER TEST 0 1meg
CTESTER TEST 0 10p

* a second buffer with the same load, its loop opened by a Tian probe at INN
VDDL VDDL 0 {vdd}
VASL ASELL 0 {vdd}
VDSL DSELL 0 0
VDTL DETSL 0 {vdet_dc} ac 0
RDTL DETSL VDETL 15k
CWVDETL VDETL 0 20f
VCIN VDETL INL 0
XDRVL ASELL DSELL DSELL TESTPL ASELBL VDDL 0 pa_testmux_drv
XBUFL INL FBL OUTL TESTPL ASELL ASELBL VDDL 0 pa_testmux_buf
VI FBL OUTL dc 0 ac 1
II 0 FBL dc 0 ac 0
CWTESTL TESTPL 0 150f
LBTL TESTPL BTL 1n
RBTL BTL TESTL 0.1
RTESTERL TESTL 0 1meg
CTESTERL TESTL 0 10p

* known answers for the measurements below, checked in the verdict
* RC of 10 ns on the same step settles to 1 mV in 10 ns x ln(100) = 46.05 ns
RREF DETS REF 10k
CREF REF 0 1p
* divider of gain 0.99, error 1 %
RDV1 DETS DIV 1k
RDV2 DIV 0 99k
* two-pole loop, 60 dB, poles at 1 kHz and 1 MHz, phase margin 51.90 deg
VIR FBR OUTR dc 0 ac 1
IIR 0 FBR dc 0 ac 0
GR1 N1R 0 FBR 0 1m
RR1 N1R 0 1meg
CR1 N1R 0 159.155p
GR2 0 OUTR N1R 0 1m
RR2 OUTR 0 1k
CR2 OUTR 0 159.155p

.save v(TEST) v(VDET) v(REF) v(DIV) v(DETS) i(VDDM) v(FBL) v(FBR) v(INL) v(TESTL) i(VI) i(VIR) i(VCIN)
.param tstop=1600n
.csparam stop_time={tstop}
.tran 0.1n {tstop} 0 0.2n

.control
run
source benches/ran_to_end.ctl

* power-down, ASEL low
meas tran ipd avg i(vddm) from=80n to=99n

* supply current while the buffer runs, and settled levels
meas tran ion avg i(vddm) from=569n to=599n
meas tran test_high1 avg v(test) from=569n to=599n
meas tran test_low avg v(test) from=1069n to=1099n
meas tran test_high2 avg v(test) from=1569n to=1599n
meas tran vdet_high1 avg v(vdet) from=569n to=599n
meas tran vdet_low avg v(vdet) from=1069n to=1099n
meas tran vdet_high2 avg v(vdet) from=1569n to=1599n
meas tran div_high1 avg v(div) from=569n to=599n
meas tran div_low avg v(div) from=1069n to=1099n
meas tran dets_high1 avg v(dets) from=569n to=599n
meas tran dets_low avg v(dets) from=1069n to=1099n

* settling after each step, last time 1 mV away from the final level
let err_fall = abs(v(test) - test_low)
let err_rise = abs(v(test) - test_high2)
let err_wake = abs(v(test) - test_high1)
meas tran t_fall when err_fall=1m cross=last from=600n to=1099n
meas tran t_rise when err_rise=1m cross=last from=1100n to=1599n
meas tran t_wake when err_wake=1m cross=last from=100n to=599n
let settle_fall_ns = (t_fall - 600n) * 1e9
let settle_rise_ns = (t_rise - 1100n) * 1e9
let settle_ns = settle_fall_ns
if settle_rise_ns > settle_ns
  let settle_ns = settle_rise_ns
end
let wake_ns = (t_wake - 100n) * 1e9

* the same on the reference RC
meas tran ref_low avg v(ref) from=1069n to=1099n
let err_ref = abs(v(ref) - ref_low)
meas tran t_ref when err_ref=1m cross=last from=600n to=1099n
let ref_settle_ns = (t_ref - 600n) * 1e9

* gain of each step, the worst of the two
let gain_fall = (test_high1 - test_low) / (vdet_high1 - vdet_low)
let gain_rise = (test_high2 - test_low) / (vdet_high2 - vdet_low)
let gain_error_pct = 100 * abs(gain_fall - 1)
if 100 * abs(gain_rise - 1) > gain_error_pct
  let gain_error_pct = 100 * abs(gain_rise - 1)
end
let ref_gain_error_pct = 100 * abs((div_high1 - div_low) / (dets_high1 - dets_low) - 1)

* loop gain by Tian's method, T = 1 / (i1 v2 - v1 i2 + i2 + 1) - 1
op
ac dec 20 1e3 20e9
let v1 = v(fbl)
let i1 = -i(vi)
let v1r = v(fbr)
let i1r = -i(vir)
alter vi acmag=0
alter ii acmag=1
alter vir acmag=0
alter iir acmag=1
ac dec 20 1e3 20e9
let v2 = v(fbl)
let i2 = -i(vi)
let v2r = v(fbr)
let i2r = -i(vir)
let loop = 1 / (ac1.i1 * v2 - ac1.v1 * i2 + i2 + 1) - 1
let loop_ref = 1 / (ac1.i1r * v2r - ac1.v1r * i2r + i2r + 1) - 1
let loop_mag = mag(loop)
let loop_ref_mag = mag(loop_ref)
let loop_ph = 180 / pi * cph(loop)
let loop_ref_ph = 180 / pi * cph(loop_ref)
meas ac f_unity when loop_mag=1 cross=last
meas ac ph_unity find loop_ph at=f_unity
meas ac f_ref when loop_ref_mag=1 cross=last
meas ac ph_ref find loop_ref_ph at=f_ref
let loop_dc = loop_mag[0]
let pm_deg = 180 - abs(ph_unity)
let ref_pm_deg = 180 - abs(ph_ref)
let unity_mhz = f_unity / 1e6

* input capacitance at 1 MHz, loop closed through the probe
alter vi acmag=0
alter ii acmag=0
alter vdtl acmag=1
ac lin 1 1e6 1e6
let cin_ff = imag(i(vcin) / v(inl)) / (2 * pi * 1e6) * 1e15

* back to the transient's plot for the verdict
setplot tran1
let pm_deg = ac2.pm_deg
let ref_pm_deg = ac2.ref_pm_deg
let unity_mhz = ac2.unity_mhz
let loop_dc = ac2.loop_dc
let cin_ff = ac3.cin_ff

* verdict, with the known answers checked first
let fails = 1 - ran_to_end
if abs(ref_settle_ns - 46.05) > 1
  let fails = fails + 1
end
if abs(ref_gain_error_pct - 1) > 0.01
  let fails = fails + 1
end
if abs(ref_pm_deg - 51.90) > 0.5
  let fails = fails + 1
end
if pm_deg < 45
  let fails = fails + 1
end
if settle_ns > 100
  let fails = fails + 1
end
if gain_error_pct > 0.5
  let fails = fails + 1
end
let mux_ok = 0
if fails = 0
  let mux_ok = 1
end

let ipd_ua = abs(ipd) * 1e6
let ion_ma = abs(ion) * 1e3
let test_offset_mv = (test_high1 - vdet_high1) * 1e3
echo "mux_pm_deg = $&pm_deg"
echo "mux_unity_mhz = $&unity_mhz"
echo "mux_loop_dc = $&loop_dc"
echo "mux_settle_ns = $&settle_ns"
echo "mux_settle_fall_ns = $&settle_fall_ns"
echo "mux_settle_rise_ns = $&settle_rise_ns"
echo "mux_wake_ns = $&wake_ns"
echo "mux_gain_error_pct = $&gain_error_pct"
echo "mux_cin_ff = $&cin_ff"
echo "mux_offset_mv = $&test_offset_mv"
echo "mux_pd_ua = $&ipd_ua"
echo "mux_on_ma = $&ion_ma"
echo "mux_ref_settle_ns = $&ref_settle_ns"
echo "mux_ref_gain_error_pct = $&ref_gain_error_pct"
echo "mux_ref_pm_deg = $&ref_pm_deg"
echo "mux_ok = $&mux_ok"
.endc
.end
