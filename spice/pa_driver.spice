* pa_driver: resistive-feedback common-source driver on the 1.8 V rail

.subckt pa_driver RFIN GATE FB OUT EN IREF VDD VSS
* input coupling, 8 pF is 12 ohm at 1.7 GHz
XCIN RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* gain device, about 11 mA with drain and gate both near 0.9 V
XMN DRV GATE VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32
+ ad=23.2 as=24.6 pd=186 ps=198

* PMOS current-source load; L 0.3 for output resistance and low leakage in power-down
XMP DRV IREF VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=0.3 nf=40
+ ad=58 as=59.5 pd=440 ps=452

* R_F sets R_in = R_F / (1 + A_v), 125 ohm for 50 ohm at A_v 1.5
* res_generic_po is 48 ohm/sq: 2.6 squares of 3 um
XRF DRV FB sky130_fd_pr__res_generic_po w=3 l=7.6

* coupling to the output stage gate
XCC DRV OUT sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* load bias, 30 uA drawn from this 1/400 diode by pa_ref
XMPD IREF IREF VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.3 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* power-down: load gate to VDD so the PMOS is off, drain left to settle
XINVN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XINVP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* Kick on wake. ENB's fall takes IREF most of the way down at once, because
* 20 uA alone needs about 35 ns to slew the 1 pF of load gates.
XCK ENB IREF sky130_fd_pr__cap_mim_m3_1 w=22 l=22
XMOFF IREF EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pa_driver
