Load-pull of one pa_cell: C_D from Y22, then P1dB into a resonated resistive load

* pa_cell is a slice inside pa_out, not a cell of the library, so its file is read here.
.include spice/pa_out.spice

.param vdd_pa=3.3
.param vcas=2.4 fdrive=1.7e9
* pa.post loadpull takes these timings as its defaults (3 ns idle, 22 steps of 4 ns)
.param idle=3n step=4n ramp=0.1n a0=20m stepdb=1.5
.param gain_step={pwr(10, stepdb/20)}

* unit cell, source and cascode gate on bench supplies
XDUT g cas d 0 x pa_cell
VCAS cas 0 {vcas}

* Gate bias plus a 1.7 GHz drive whose amplitude rises 1.5 dB a step after the idle time.
VG gbias 0 0.6
BDRIVE g gbias V = v(amp) * sin(2 * pi * fdrive * time)
VAMP amp 0 PWL(0 0 {idle} 0
+ {idle+ramp} {a0} {idle+1*step} {a0}
+ {idle+1*step+ramp} {a0*gain_step**1} {idle+2*step} {a0*gain_step**1}
+ {idle+2*step+ramp} {a0*gain_step**2} {idle+3*step} {a0*gain_step**2}
+ {idle+3*step+ramp} {a0*gain_step**3} {idle+4*step} {a0*gain_step**3}
+ {idle+4*step+ramp} {a0*gain_step**4} {idle+5*step} {a0*gain_step**4}
+ {idle+5*step+ramp} {a0*gain_step**5} {idle+6*step} {a0*gain_step**5}
+ {idle+6*step+ramp} {a0*gain_step**6} {idle+7*step} {a0*gain_step**6}
+ {idle+7*step+ramp} {a0*gain_step**7} {idle+8*step} {a0*gain_step**7}
+ {idle+8*step+ramp} {a0*gain_step**8} {idle+9*step} {a0*gain_step**8}
+ {idle+9*step+ramp} {a0*gain_step**9} {idle+10*step} {a0*gain_step**9}
+ {idle+10*step+ramp} {a0*gain_step**10} {idle+11*step} {a0*gain_step**10}
+ {idle+11*step+ramp} {a0*gain_step**11} {idle+12*step} {a0*gain_step**11}
+ {idle+12*step+ramp} {a0*gain_step**12} {idle+13*step} {a0*gain_step**12}
+ {idle+13*step+ramp} {a0*gain_step**13} {idle+14*step} {a0*gain_step**13}
+ {idle+14*step+ramp} {a0*gain_step**14} {idle+15*step} {a0*gain_step**14}
+ {idle+15*step+ramp} {a0*gain_step**15} {idle+16*step} {a0*gain_step**15}
+ {idle+16*step+ramp} {a0*gain_step**16} {idle+17*step} {a0*gain_step**16}
+ {idle+17*step+ramp} {a0*gain_step**17} {idle+18*step} {a0*gain_step**17}
+ {idle+18*step+ramp} {a0*gain_step**18} {idle+19*step} {a0*gain_step**18}
+ {idle+19*step+ramp} {a0*gain_step**19} {idle+20*step} {a0*gain_step**19}
+ {idle+20*step+ramp} {a0*gain_step**20} {idle+21*step} {a0*gain_step**20}
+ {idle+21*step+ramp} {a0*gain_step**21} {idle+22*step} {a0*gain_step**21})

* Load and resonator both return to the drain supply, so the load carries no DC and
* needs no choke or block. LRES is set from the measured C_D before the transients.
VDRAIN dsup 0 DC {vdd_pa} AC 1
RLOAD d dsup 320
LRES d dsup 100n

.control
set wr_singlescale
set wr_vecnames

* gate bias for 3.6 mA a unit cell
dc vg 0.3 1.2 2m
meas dc vg_bias when i(vdrain)=-3.6m
alter vg dc = vg_bias

* Y22 at f0, with the drain on the AC source through 1 milliohm and the gate held
alter rload = 1m
ac lin 1 1.697e9 1.697e9
let y22 = -i(vdrain) / v(d)
let y22_real = real(y22)
let y22_imag = imag(y22)
wrdata loadpull_y22.dat y22_real y22_imag
let c_d = y22_imag / (2 * pi * 1.697e9)
let l_res = 1 / ((2 * pi * 1.697e9)^2 * c_d)
alter lres = l_res
let l_res_nh = l_res * 1e9
echo "l_res_nh = $&l_res_nh"

* stepped drive into each load
foreach r 160 200 250 320 400 500 640 800 1000
  alter rload = $r
  tran 10p 91n 0 7p
  wrdata loadpull_r{$r}.dat v(g) v(d)
  destroy all
end
.endc

.end
