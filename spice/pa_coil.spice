* pa_coil: lumped model of the on-chip drain coil L1

* 8.6 nH at Q 8 at f0 = 1.697 GHz, as series R, which is also its DC
* resistance (0.41 V at 36 mA). Values from the match calculator (pa.match).
.subckt pa_coil D VDD_PA
L1 D N1 8.6n
R1 N1 VDD_PA 11.5
.ends pa_coil
