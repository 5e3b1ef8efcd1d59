Model parameters: driver gain, roll-off and compression, into the output stage's gate
.include benches/match.inc
.include benches/model_chip.inc

* 1.7 GHz drive stepped through the p1db bench's levels (-22 to 0 dBm available), 8 ns a step
.param idle=10n step=8n
VENV AMP 0 pwl(0 0 {idle} 0
+ {idle+0.2n} 0.05024 {idle+1*step} 0.05024 {idle+1*step+0.2n} 0.06325 {idle+2*step} 0.06325
+ {idle+2*step+0.2n} 0.07962 {idle+3*step} 0.07962 {idle+3*step+0.2n} 0.10024 {idle+4*step} 0.10024
+ {idle+4*step+0.2n} 0.12619 {idle+5*step} 0.12619 {idle+5*step+0.2n} 0.15887 {idle+6*step} 0.15887
+ {idle+6*step+0.2n} 0.20000 {idle+7*step} 0.20000 {idle+7*step+0.2n} 0.25179 {idle+8*step} 0.25179
+ {idle+8*step+0.2n} 0.31698 {idle+9*step} 0.31698 {idle+9*step+0.2n} 0.39905 {idle+10*step} 0.39905
+ {idle+10*step+0.2n} 0.50238 {idle+11*step} 0.50238 {idle+11*step+0.2n} 0.63246 {idle+12*step} 0.63246)
BS SRCOC SRCAC V = v(AMP) * sin(2 * 3.14159265358979 * 1.7e9 * time)
VS SRCAC 0 dc 0 ac 1

* source behind the RFIN bond, then the driver as pa_top connects it
RS SRCOC SRC 50
LBRFIN SRC BRFIN 1n
RBRFIN BRFIN RFIN 0.1
CWRFIN RFIN VSS 100f
XDRV RFIN GD GD G EN IDRV VDD VSS pa_driver
CWGD GD VSS 30f

* detector's sink on a PMOS diode, since this deck has no detector
XUDET IDET IDET VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58

* drain held at AC ground, so the stage takes its short-circuit current
CSHORT D 0 1n

.control
op
let iq_ma = -i(vsense) * 1000
let vg_v = v(g)
echo "driver_iq_ma = $&iq_ma"
echo "driver_vg_v = $&vg_v"

ac lin 25 1.2e9 2.4e9
let h_real = real(v(g) / v(srcac))
let h_imag = imag(v(g) / v(srcac))
let y_real = real(i(vsense) / v(g))
let y_imag = imag(i(vsense) / v(g))
set wr_singlescale
set wr_vecnames
wrdata model_driver_ac.dat h_real h_imag y_real y_imag

tran 20p 106n 0 20p
let src = v(srcoc)
let gate = v(g)
let idrain = i(vsense)
let ivdd = -i(vddb)
wrdata model_driver_tran.dat src gate idrain ivdd
.endc
.end
