* pa_bias: replica bias of the output stage, with power-down clamps

.subckt pa_bias EN G CAS VDD VDD_PA VSS
* enable inverter
XMI1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference, 50 uA from a resistor into a PMOS diode
XMPR PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=11.5 ps=23
XRR PB NRS VSS sky130_fd_pr__res_high_po w=1 l=31
XMRS NRS EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* PB to VDD when off, so every PMOS mirror is cut
XMPU PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate replica: M1A is 1/100 of M1 at 360 uA, diode-connected, so VG is the
* gate voltage of that density with the drain at VG
XMPA VG PB VDD VDD sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=8
+ ad=10.4 as=11.7 pd=81 ps=90
XM1A VG VG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.6 ps=10.6

* gate feed, 1 kohm keeps the driver's load light and G settles in a few ns
XRB VG G VSS sky130_fd_pr__res_high_po w=2 l=6

* cascode replica: M1B copies M1A at the same gate and current, so its drain
* XB sits at VG, and the diode M2B puts CAS one cascode V_GS above it. M1 then
* runs at V_X = VG, which mirrors I_Q exactly and leaves M1 well saturated.
XM2B CAS CAS XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=1
+ ad=3.48 as=3.48 pd=24.6 ps=24.6
XM1B XB VG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1
+ ad=1.45 as=1.45 pd=10.6 ps=10.6

* 360 uA into CAS from VDD_PA, through a 50 uA turnaround
XMPN NR PB VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.5 nf=2
+ ad=1.45 as=2.9 pd=11.5 ps=23
XMNR NR NR VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1
+ ad=1.45 as=1.45 pd=10.6 ps=10.6
XMNS NS1 NR VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1
+ ad=1.45 as=1.45 pd=10.6 ps=10.6
* thick cascode keeps VDD_PA off the thin mirror device
XMNK PC VDD NS1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 nf=1
+ ad=1.45 as=1.45 pd=10.6 ps=10.6
XMPC PC PC VDD_PA VDD_PA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 nf=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6
XMPO CAS PC VDD_PA VDD_PA sky130_fd_pr__pfet_g5v0d10v5 w=72 l=0.5 nf=8
+ ad=10.4 as=11.7 pd=81 ps=90

* power-down clamps
XMCG G ENB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCV VG ENB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCC CAS ENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 nf=1
+ ad=2.9 as=2.9 pd=20.6 ps=20.6
XMCN NR ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pa_bias
