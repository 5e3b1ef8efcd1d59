* pa_out: cascode output stage with its drain capacitor

* One slice of the stage. Ten slices in parallel make the output stage, and one
* slice is what the load-pull bench measures.
.subckt pa_cell G CAS D VSS_PA X
* M1 thin oxide, L 0.15 for gm; 5 um fingers keep gate resistance low
XM1 X G VSS_PA VSS_PA sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10
+ ad=7.25 as=8.7 pd=58 ps=70
* M2 5 V cascode takes the drain swing; 120 um per slice keeps its V_GS,
* and so the swing at V_X, small at 36 mA
XM2 D CAS X VSS_PA sky130_fd_pr__nfet_g5v0d10v5 w=120 l=0.5 nf=12
+ ad=17.4 as=20.9 pd=140 ps=163
.ends pa_cell

.subckt pa_out G CAS D VDD_PA VSS_PA
* ten slices, 36 mA at G near 1.0 V (3.6 mA a slice); each X is named at this
* level, so that benches reach it on the schematic and the extracted stage alike
X1 G CAS D VSS_PA X1_X pa_cell
X2 G CAS D VSS_PA X2_X pa_cell
X3 G CAS D VSS_PA X3_X pa_cell
X4 G CAS D VSS_PA X4_X pa_cell
X5 G CAS D VSS_PA X5_X pa_cell
X6 G CAS D VSS_PA X6_X pa_cell
X7 G CAS D VSS_PA X7_X pa_cell
X8 G CAS D VSS_PA X8_X pa_cell
X9 G CAS D VSS_PA X9_X pa_cell
X10 G CAS D VSS_PA X10_X pa_cell

* C_X is only a damper. The match's C1 is what M2, the drawn wiring, the pad,
* the tap and the coil bring anyway, so C_X is small, and its 100 ohm keeps
* the drain lossy above 10 GHz, where the output network is nearly lossless
* seen from the antenna and mu comes within 1e-4 of 1. It returns to VDD_PA,
* which the decaps hold to VSS_PA at those frequencies, because from D to
* VSS_PA it would see the drain's whole peak, past the MIM's 5.0 V.
XCX D CXR sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XRX CXR VDD_PA sky130_fd_pr__res_generic_po w=2 l=4

* CAS bypass at the cascode. Returned to VSS_PA, so the drain current coupled
* through M2's C_gd stays off the quiet VSS bonds (mu 0.90 at 2.5 GHz otherwise).
* About 4 ohm in series damps the bypass against the VSS_PA wires. It stays near
* 2 pF. A larger bypass holds CAS against the drain swing, but it leaves the
* cascode's gain up to 5.6 GHz, and 14 pF put mu at 0.91 there on the drawn stage.
XRCB CAS CBT sky130_fd_pr__res_generic_po w=12 l=1
XCB CBT VSS_PA sky130_fd_pr__cap_mim_m3_1 w=45 l=23
.ends pa_out
