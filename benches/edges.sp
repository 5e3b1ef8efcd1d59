edges: pa_det with pa_ref and pa_cmp, window edges at DC, reading at 3 and 9 dBm, wake of B from power-down

* pa_det is the wrapper around the drawn pa_det_core, not a cell of the library
.include spice/pa_det.spice

.param f0=1.7e9
.param vd0=0.2625
.param ten=5n twake=160n trf=20n tstep=60n
.param t1={trf+tstep} t2={t1+50n}
* wake=1 runs the wake from power-down with RF off, wake=0 the RF steps from the enabled state
.param wake=1

* supplies, and EN; the DC value is the enabled state for the operating point
Vdd vdd 0 {vdd}
Ven en_src 0 dc {vdd} pwl(0 {vdd*(1-wake)} {ten} {vdd*(1-wake)} {ten+1n} {vdd})
Ren en_src en 50

* reference and its other users, a PMOS diode on each sink and the gates on VBG
Xref en idrv ibias idet icmp vbg vdd 0 pa_ref
Xudrv idrv idrv vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.5 ps=23
Xubias ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=11.5 ps=23
Xucmp icmp icmp vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Cvbg vbg 0 0.5p

* drain: DC at vdd_pa, RF off until trf, then 3 dBm for 60 ns and 9 dBm for 50 ns on the
* drain scale (vd0 peak taken as 0 dBm at the antenna), through 32 ohm
.param a3={(1-wake)*vd0*10**(3/20)} a9={(1-wake)*vd0*10**(9/20)}
Vamp amp 0 PWL(0 0 {trf} 0 {trf+0.5n} {a3} {t1} {a3} {t1+0.5n} {a9} {t2} {a9})
Bdrv dsrc 0 V=vdd_pa + v(amp)*sin(2*3.141592653589793*f0*time)
Rdrv dsrc d 32

Xdet d en idet vdet vref vlo vhi vdd 0 pa_det

* the comparator as load, idle with STROBE low, and the wires on the outputs
Xcmp vdet vlo vhi 0 en low high vdd 0 pa_cmp
Cldd vdet 0 20f
Clr vref 0 20f
Cll vlo 0 20f
Clh vhi 0 20f

.csparam ten={ten} twake={twake} trf={trf} t1={t1} t2={t2}
.save v(vdet) v(vref) v(vlo) v(vhi) v(xdet.b) v(vbg)

.control
* enabled operating point: the window edges at DC and the level that B must reach
* (kept as text, since the transient's plot does not see the operating point's vectors)
op
let op_low = v(vdet) - v(vlo)
let op_high = v(vdet) - v(vhi)
let op_off = v(vref) - v(vdet)
let op_b = v(xdet.b)
let op_vbg = v(vbg)
set op_values = ( $&op_low $&op_high $&op_off $&op_b $&op_vbg )

* wake from power-down, RF off
tran 100p $&twake 0 100p
let wake_end = time[length(time) - 1]
let e_low = $op_values[1]
let e_high = $op_values[2]
let r_off = $op_values[3]
let b_level = $op_values[4]
let vbg_level = $op_values[5]

* B into 1 % of its enabled level after EN, the last crossing of the band's edge
let b_off = abs(v(xdet.b) - b_level) - 0.01*b_level
let start = ten + 0.5n
* A measure that finds no crossing leaves its start value, so the level at
* the end decides between settled from the start and never settled.
let b_last = start
meas tran b_last when b_off=0 cross=last from=$&start to=$&twake
let b_settle_ns = (b_last - start)*1e9
if b_off[length(b_off) - 1] gt 0
  let b_settle_ns = 1e3
end

* reading into 0.2 mV of its enabled level
let r_dev = abs(v(vref) - v(vdet) - r_off) - 0.2e-3
let r_last = start
meas tran r_last when r_dev=0 cross=last from=$&start to=$&twake
let r_settle_ns = (r_last - start)*1e9
if r_dev[length(r_dev) - 1] gt 0
  let r_settle_ns = 1e3
end

* a run that stopped early counts as unsettled
if wake_end lt twake - 1p
  let b_settle_ns = 1e3
  let r_settle_ns = 1e3
end
set wake_values = ( $&b_settle_ns $&r_settle_ns )

* RF steps from the enabled operating point
alterparam wake=0
reset
tran 10p $&t2 0 10p
let tran_end = time[length(time) - 1]
let b_settle_ns = $wake_values[1]
let r_settle_ns = $wake_values[2]
let e_low = $op_values[1]
let e_high = $op_values[2]
let r_off = $op_values[3]
let b_level = $op_values[4]
let vbg_level = $op_values[5]
let span = 10/1.7e9
let stop = trf
let from = stop - span
meas tran vdet_idle avg v(vdet) from=$&from to=$&stop
meas tran vlo_idle avg v(vlo) from=$&from to=$&stop

* Fall of VDET - VLO and VDET - VHI at 3 and 9 dBm, over the last ten cycles of each step.
* VLO and VHI move a little with RF as well, since B does.
meas tran vhi_idle avg v(vhi) from=$&from to=$&stop
let low_diff = v(vdet) - v(vlo)
let high_diff = v(vdet) - v(vhi)
let from = t1 - span
meas tran low_3 avg low_diff from=$&from to=$&t1
let from = t2 - span
meas tran high_9 avg high_diff from=$&from to=$&t2
let fall_3 = vdet_idle - vlo_idle - low_3
let fall_9 = vdet_idle - vhi_idle - high_9

* edge where VDET reaches VLO or VHI, by the square law from the nearer step
let edge_low_dbm = 3 + 10*log10(e_low/fall_3)
let edge_high_dbm = 9 + 10*log10(e_high/fall_9)
if tran_end lt t2 - 1p
  let edge_low_dbm = 1e3
  let edge_high_dbm = 1e3
end

let e_low_mv = e_low*1000
let e_high_mv = e_high*1000
let e_low_tran_mv = (vdet_idle - vlo_idle)*1000
let r_off_mv = r_off*1000
let fall_3_mv = fall_3*1000
let fall_9_mv = fall_9*1000
echo "edge_low_dbm = $&edge_low_dbm"
echo "edge_high_dbm = $&edge_high_dbm"
echo "e_low_mv = $&e_low_mv"
echo "e_high_mv = $&e_high_mv"
echo "e_low_tran_mv = $&e_low_tran_mv"
echo "fall_3_mv = $&fall_3_mv"
echo "fall_9_mv = $&fall_9_mv"
echo "r_off_mv = $&r_off_mv"
echo "b_level_v = $&b_level"
echo "vbg_v = $&vbg_level"
echo "b_settle_ns = $&b_settle_ns"
echo "r_settle_ns = $&r_settle_ns"
.endc

.end
