* pa_coil: lumped model of the on-chip drain coil L1

* L1 at Q 8 at f0 = 1.697 GHz, as series R, which is also its DC resistance.
* L1_H and R1_OHM come from the match calculator's include, benches/match.inc,
* which every deck reads.
.subckt pa_coil D VDD_PA
L1 D N1 {L1_H}
R1 N1 VDD_PA {R1_OHM}
.ends pa_coil
