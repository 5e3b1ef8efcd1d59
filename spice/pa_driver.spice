* pa_driver: resistive-feedback common-source driver on the 1.8 V rail

.subckt pa_driver RFIN GATE FB OUT EN IREF VDD VSS
* input coupling, 8 pF is 12 ohm at 1.7 GHz
XCIN RFIN GATE sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* gain device, about 10 mA with drain and gate both near 0.95 V
* L 0.18 rather than 0.15. At the minimum length the ff model nearly doubles
* g_ds (3.9 to 6.9 mS), which cost the driver about 1 dB at fast. At 0.18 it
* stays near 2 mS at every corner, and W grows with L to hold g_m.
XMN DRV GATE VSS VSS sky130_fd_pr__nfet_01v8 w=192 l=0.18 nf=32
+ ad=27.84 as=29.52 pd=223 ps=238

* PMOS current-source load; L 0.3 for output resistance and low leakage in power-down
XMP DRV IREF VDD VDD sky130_fd_pr__pfet_01v8 w=400 l=0.3 nf=40
+ ad=58 as=59.5 pd=440 ps=452

* R_F sets R_in = R_F / (1 + A_v), 125 ohm
* n-diffusion at 2 um width stays within 2.5 % of 125 ohm at slow and fast,
* where poly moves +10 and -9 % and takes the gain with it.
XRF DRV FB VSS sky130_fd_pr__res_generic_nd w=2 l=2.1

* coupling to the output stage gate
* 6.3 pF against about 1 pF of gate, so the MIM corner moves the divider
* less. Larger costs band flatness at slow.
XCC DRV OUT sky130_fd_pr__cap_mim_m3_1 w=56 l=56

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
