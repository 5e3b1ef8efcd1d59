Model parameters: output stage's current and its clipping, into the output network
.include benches/match.inc
.include benches/model_chip.inc
.include spice/pa_det.spice

* 1.7 GHz gate drive in 16 steps of 1.5 dB after a short idle, 15 ns a step as in the p1db bench
.param idle=10n step=15n a0=0.05 ratio={pwr(10, 1.5/20)}
VENV AMP 0 pwl(0 0 {idle} 0
+ {idle+0.2n} {a0} {idle+1*step} {a0}
+ {idle+1*step+0.2n} {a0*ratio**1} {idle+2*step} {a0*ratio**1}
+ {idle+2*step+0.2n} {a0*ratio**2} {idle+3*step} {a0*ratio**2}
+ {idle+3*step+0.2n} {a0*ratio**3} {idle+4*step} {a0*ratio**3}
+ {idle+4*step+0.2n} {a0*ratio**4} {idle+5*step} {a0*ratio**4}
+ {idle+5*step+0.2n} {a0*ratio**5} {idle+6*step} {a0*ratio**5}
+ {idle+6*step+0.2n} {a0*ratio**6} {idle+7*step} {a0*ratio**6}
+ {idle+7*step+0.2n} {a0*ratio**7} {idle+8*step} {a0*ratio**7}
+ {idle+8*step+0.2n} {a0*ratio**8} {idle+9*step} {a0*ratio**8}
+ {idle+9*step+0.2n} {a0*ratio**9} {idle+10*step} {a0*ratio**9}
+ {idle+10*step+0.2n} {a0*ratio**10} {idle+11*step} {a0*ratio**10}
+ {idle+11*step+0.2n} {a0*ratio**11} {idle+12*step} {a0*ratio**11}
+ {idle+12*step+0.2n} {a0*ratio**12} {idle+13*step} {a0*ratio**12}
+ {idle+13*step+0.2n} {a0*ratio**13} {idle+14*step} {a0*ratio**13}
+ {idle+14*step+0.2n} {a0*ratio**14} {idle+15*step} {a0*ratio**14}
+ {idle+15*step+0.2n} {a0*ratio**15} {idle+16*step} {a0*ratio**15})

* gate driven through the driver's coupling capacitor from 50 ohm
BS SRCOC 0 V = v(AMP) * sin(2 * 3.14159265358979 * 1.7e9 * time)
RS SRCOC SRC 50
XCC SRC G sky130_fd_pr__cap_mim_m3_1 w=56 l=56

* detector tap on the drain, its outputs on light loads
XDET D EN IDET VDET VREF VLO VHI VDD VSS pa_det
CLDET VDET VSS 0.3p
CLREF VREF VSS 0.3p
CLLO VLO VSS 0.3p
CLHI VHI VSS 0.3p

* output network as pa_top and the board file have it
RDPAD D RFOUT 0.05
CWD D VSS_PA 150f
LBOUT RFOUT BOUT 1n
RBOUT BOUT OB 0.25
LTRACE OB N1 {L2_BOARD_H}
RTRACE N1 N2 {L2_BOARD_R}
CA N2 0 {CA_F}
CB N2 N3 {CB_F}
L3 N3 N4 {L3_H}
R3 N4 0 {L3_R}
RANTLINE N3 ANT 0.01
RANT ANT 0 50

.control
tran 20p 250n 0 20p
let gate = v(g)
let ant = v(ant)
let drain = v(d)
let idrain = i(vsense)
let ipa = -i(vpab)
set wr_singlescale
set wr_vecnames
wrdata model_stage.dat gate ant drain idrain ipa
.endc
.end
