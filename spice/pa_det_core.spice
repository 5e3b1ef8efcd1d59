* pa_det_core: drawn part of the detector, the detector and replica with their taps and filters, and the window copies

* Every matched NMOS is built from one 2/2 um finger, so the detector, its replica, the window
* copies and the loop's reference device share one V_T.
.subckt pa_det_core D B VH HP LP LM HM VDET VREF VLO VHI VSS

* Tap on D, two MIMs in series, which share the drain's swing. TAP has no other DC path, so
* a resistor across the upper MIM holds it at D's DC level and the lower one takes D - B.
* With the detector's gate as the shunt side the tap passes about 0.3 of the swing.
XCs1 D TAP sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCs2 TAP G sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XRtap D TAP VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRg B G VSS sky130_fd_pr__res_high_po w=0.35 l=14

* dummy tap, so the replica gate sees the same capacitance and bias pole
XCsr1 VSS TAPR sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XCsr2 TAPR GR sky130_fd_pr__cap_mim_m3_1 w=9.8 l=9.8
XRtapr VSS TAPR VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRgr B GR VSS sky130_fd_pr__res_high_po w=0.35 l=14

* detector and replica, in one common-centroid row with the window copies
XMd X G VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=36.6 ps=36.6
XMr Y GR VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=36.6 ps=36.6

* diode loads in an isolated p-well, body tied to source
XMld VH VH X X sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=36.6 ps=36.6
XMlr VH VH Y Y sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=36.6 ps=36.6

* averaging, then one RC section each for the 1.7 GHz ripple
XCx X VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCy Y VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XRfd X VDET VSS sky130_fd_pr__res_high_po w=0.35 l=5
XRfr Y VREF VSS sky130_fd_pr__res_high_po w=0.35 l=5
XCfd VDET VSS sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCfr VREF VSS sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8

* Window copies. Each edge is a pair of half-width copies of the detector at B + dV and
* B - dV with drains joined, so the pair draws what the detector draws at sqrt(2) dV peak.

* low edge pair and its load
XMlp XL LP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3
XMlm XL LM VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3
XMll VH VH XL XL sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=36.6 ps=36.6

* high edge pair and its load
XMhp XH HP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3
XMhm XH HM VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=2.32 as=2.32 pd=18.3 ps=18.3
XMlh VH VH XH XH sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=36.6 ps=36.6

* same filters as the detector, so kickback and settling match
XCxl XL VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XCxh XH VSS sky130_fd_pr__cap_mim_m3_1 w=6 l=6
XRfl XL VLO VSS sky130_fd_pr__res_high_po w=0.35 l=5
XRfh XH VHI VSS sky130_fd_pr__res_high_po w=0.35 l=5
XCfl VLO VSS sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCfh VHI VSS sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
.ends pa_det_core
