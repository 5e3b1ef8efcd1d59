* pa_det: square-law envelope detector on the drain, with a matched replica for VREF

.subckt pa_det D EN VDET VREF VDD VSS

* enable
XMenp ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* overdrive bias, about 20 uA into a diode matched to the detector
XMsw BSUP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRb BSUP B VSS sky130_fd_pr__res_high_po w=0.35 l=47
XMb B B VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMbpd B ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap on D, about 0.48 of the drain swing at G, 42 fF on D
XCs D G sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
XCsh G VSS sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9
XRg B G VSS sky130_fd_pr__res_high_po w=0.35 l=103

* dummy tap, so the replica gate sees the same capacitance and bias pole
XCsr VSS GR sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2
XCshr GR VSS sky130_fd_pr__cap_mim_m3_1 w=5.9 l=5.9
XRgr B GR VSS sky130_fd_pr__res_high_po w=0.35 l=103

* shared header for both loads
XMhd VH ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* detector and replica, identical units to be placed ABBA with dummies
* L 1 um keeps the device near square law, W 2 um keeps C_gs small against the tap
XMd X G VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr Y GR VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode loads, same unit, body tied to source in an isolated p-well to keep the common mode up at slow
XMld VH VH X X sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMlr VH VH Y Y sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* averaging at the drains, then one RC section each for the 1.7 GHz ripple
XCx X VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XCy Y VSS sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XRfd X VDET VSS sky130_fd_pr__res_high_po w=0.35 l=14
XRfr Y VREF VSS sky130_fd_pr__res_high_po w=0.35 l=14
XCfd VDET VSS sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCfr VREF VSS sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8

* outputs held low in power-down
XMpdd VDET ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdr VREF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends pa_det
