Model parameters: detector reading against drain amplitude at 1.7 GHz
.include spice/pa_det.spice

* supply and enable, high from the start
VDDB VDD 0 {vdd}
VEN EN 0 {vdd}

* reference; the sinks that no block of this deck takes get PMOS diodes
XREF EN IDRV IBIAS IDET ICMP VBG VDD 0 pa_ref
XUDRV IDRV IDRV VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=11.5 ps=23
XUBIAS IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=11.5 ps=23
XUCMP ICMP ICMP VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58
CVBG VBG 0 0.5p

* drain amplitudes of 10, 5 and 0 dBm on the drain scale (vd0 taken as 0 dBm, as in the det bench),
* 60 ns a step after 40 ns with RF off
.param vd0=0.2625 tidle=40n tstep=60n
Vamp amp 0 PWL(0 0 {tidle} 0
+ {tidle+0.5n} {vd0*10**(10/20)} {tidle+tstep} {vd0*10**(10/20)}
+ {tidle+tstep+0.5n} {vd0*10**(5/20)} {tidle+2*tstep} {vd0*10**(5/20)}
+ {tidle+2*tstep+0.5n} {vd0} {tidle+3*tstep} {vd0})
Bdrv dsrc 0 V=vdd_pa + v(amp)*sin(2*3.141592653589793*1.7e9*time)
Rdrv dsrc d 32

XDET d EN IDET VDET VREF VLO VHI VDD 0 pa_det

* comparator inputs as load, as in the det bench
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

.control
tran 10p 220n 0 10p
let drain = v(d)
let reading = v(vref) - v(vdet)
set wr_singlescale
set wr_vecnames
wrdata model_det.dat drain reading
.endc
.end
