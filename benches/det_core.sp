det_core: pa_det_core alone, reading at two drain amplitudes 6 dB apart at 1.7 GHz (-6 and 0 dBm on the drain scale)

.param f0=1.7e9
.param a_low=0.1313 a_high=0.2625
.param tidle=40n tstep=30n
.param t1={tidle} t2={tidle+tstep} t3={tidle+2*tstep}

* supply and the shared load header, on as in the wrapper
Vdd vdd 0 {vdd}
XMhd vh 0 vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.25 nf=16 ad=9.28 as=10.4 pd=73.2 ps=82.4

* B from 1.5 uA into one diode-connected finger, so the overdrive follows V_T as the loop keeps it
Ib vdd b 1.5u
XMb b b 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cb b 0 4p

* window pairs at B, drawing their share of the header
Rhp b hp 1k
Rlp b lp 1k
Rlm b lm 1k
Rhm b hm 1k

* drain: DC at vdd_pa, amplitude low then high
Vamp amp 0 PWL(0 0 {t1} 0 {t1+0.5n} {a_low} {t2} {a_low} {t2+0.5n} {a_high} {t3} {a_high})
Bdrv dsrc 0 V=vdd_pa + v(amp)*sin(2*3.141592653589793*f0*time)
Rdrv dsrc d 32

Xdut d b vh hp lp lm hm vdet vref vlo vhi 0 pa_det_core

* comparator inputs as load
Cldet vdet 0 20f
Clref vref 0 20f
Cllo vlo 0 20f
Clhi vhi 0 20f

.tran 5p {t3} 0 5p
.csparam t1={t1} t2={t2} t3={t3} a_low={a_low} a_high={a_high}
.save v(vdet) v(vref) v(b) v(vh)

.control
run
let r = v(vref) - v(vdet)

* readings over the last ten cycles of each step
let span = 10/1.7e9
let start = t1 - span
meas tran r_idle avg r from=$&start to=$&t1
meas tran vb avg v(b) from=$&start to=$&t1
meas tran vdet_idle avg v(vdet) from=$&start to=$&t1
let start = t2 - span
meas tran r_low avg r from=$&start to=$&t2
let start = t3 - span
meas tran r_high avg r from=$&start to=$&t3

* square law: the high reading should be four times the low one
let low = r_low - r_idle
let high = r_high - r_idle
let law = 10*log10(high/low) - 20*log10(a_high/a_low)
let law_abs = abs(law)
let low_mv = low*1000
let high_mv = high*1000
let offset_mv = r_idle*1000
let vb_v = vb
let vdet_idle_v = vdet_idle
echo "reading_low_mv = $&low_mv"
echo "reading_high_mv = $&high_mv"
echo "law_db = $&law"
echo "law_error_db = $&law_abs"
echo "offset_mv = $&offset_mv"
echo "vb_v = $&vb_v"
echo "vdet_idle_v = $&vdet_idle_v"
.endc

.end
