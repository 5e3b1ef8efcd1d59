* pa_driver: resistive-feedback common-source driver on the 1.8 V rail

.subckt pa_driver RFIN GATE FB OUT EN VDD VSS
* input coupling, 8 pF is 12 ohm at 1.7 GHz
XCIN RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* gain device, about 8 mA with drain and gate both near 0.9 V
XMN DRV GATE VSS VSS sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=32
+ ad=23.2 as=24.6 pd=186 ps=198

* PMOS current-source load; L 0.3 for output resistance and low leakage in power-down
XMP DRV PB VDD VDD sky130_fd_pr__pfet_01v8 w=360 l=0.3 nf=36
+ ad=52.2 as=53.7 pd=396 ps=408

* R_F sets R_in = R_F / (1 + A_v), 125 ohm for 50 ohm at A_v 1.5
* res_generic_po is 48 ohm/sq: 2.6 squares of 3 um
XRF DRV FB sky130_fd_pr__res_generic_po w=3 l=7.6

* coupling to the output stage gate
XCC DRV OUT sky130_fd_pr__cap_mim_m3_1 w=45 l=45

* load bias: 1/18 mirror of XMP, about 0.45 mA from a resistor
XMPD PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.3 nf=2
+ ad=2.9 as=5.8 pd=21.2 ps=42.4
XRB PB NB VSS sky130_fd_pr__res_high_po w=1 l=4
XMEN NB EN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2
+ ad=1.45 as=2.9 pd=12 ps=24

* power-down: load gate to VDD so the PMOS is off, drain left to settle
XMOFF PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends pa_driver
