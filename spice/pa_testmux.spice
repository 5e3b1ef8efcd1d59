* pa_testmux: test pin, buffered detector voltage or data or a weak pull-down

* Buffer from VDET to the pin, on only while ASEL is high. Folded cascode with
* low-VT PMOS inputs, compensated by the tester's 10 pF at its output.
.subckt pa_testmux_buf INP INN OUT PAD ASEL ASELB VDD VSS
* reference, (VDD - VGS) / R, about 34 uA at tt
XSW RS ASELB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB RS BN VSS sky130_fd_pr__res_high_po w=0.35 l=24
XBN BN BN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* NMOS cascode gate, about 17 uA into a long diode, so the fold nodes sit
* at 0.27 to 0.44 V and the sinks stay saturated at every corner
XSWC RC ASELB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XRBC RC BNC VSS sky130_fd_pr__res_high_po w=0.35 l=57
XBNC BNC BNC VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS tail bias, 1:1 from the reference
XBP1 BP BN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
XBP2 BP BP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2
+ ad=2.9 as=5.8 pd=20.58 ps=41.16

* PMOS cascode gate, about 0.4 V across the mirror devices at tt. Normal VT,
* so the output stack leaks little in power-down, and 1.5 x the reference
* so it settles within 20 ns of ASEL.
XBPC1 BPC BN VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
XBPC2 BPC BPC VDD VDD sky130_fd_pr__pfet_01v8 w=4.5 l=1.5 nf=1
+ ad=1.305 as=1.305 pd=9.58 ps=9.58

* off state, every gate to its rail
XOFF1 BN ASELB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF2 BNC ASELB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF3 BP ASEL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF4 BPC ASEL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF5 M ASEL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF6 G2 ASEL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, 10 x the reference (about 340 uA at tt)
XTAIL T BP VDD VDD sky130_fd_pr__pfet_01v8 w=200 l=0.5 nf=20
+ ad=29 as=31.9 pd=205.8 ps=226.38

* feedback switch. Off, it keeps the data driver's edges on the pin from
* kicking VDET through the pair's gate, tail and well capacitance. 0.5 um
* long, so it leaks little at fast.
XFBN INN ASEL G2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
XFBP INN ASELB G2 VDD sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16

* input pair, W/L 549 for 2 mS, so the loop crosses over near 30 MHz into
* 10 pF. The wells sit on the tail, so VT stays low at slow and Cgs and Cgb
* are bootstrapped (about 20 fF on VDET).
XIN1 F1 INP T T sky130_fd_pr__pfet_01v8_lvt w=192 l=0.35 nf=24
+ ad=27.84 as=30.16 pd=198.96 ps=215.54
XIN2 F2 G2 T T sky130_fd_pr__pfet_01v8_lvt w=192 l=0.35 nf=24
+ ad=27.84 as=30.16 pd=198.96 ps=215.54

* fold sinks, 10 x the reference, half the tail plus about 190 uA in each
* branch. The sinks set the slew rate, 35 mV/ns into 10 pF.
XSK1 F1 BN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16
+ ad=11.6 as=13.05 pd=84.64 ps=95.22
XSK2 F2 BN VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=1 nf=16
+ ad=11.6 as=13.05 pd=84.64 ps=95.22

* NMOS cascodes
XNC1 M BNC F1 VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8
+ ad=6.96 as=8.7 pd=50.32 ps=62.9
XNC2 OUT BNC F2 VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=8
+ ad=6.96 as=8.7 pd=50.32 ps=62.9

* wide-swing PMOS mirror, diode side at M. Low-VT mirror devices leave room
* for the diode-side cascode. At fast it still enters the linear region, which
* shows as about 2 mV of offset.
XPM1 P1 M VDD VDD sky130_fd_pr__pfet_01v8_lvt w=192 l=1 nf=24
+ ad=27.84 as=30.16 pd=198.96 ps=215.54
XPM2 P2 M VDD VDD sky130_fd_pr__pfet_01v8_lvt w=192 l=1 nf=24
+ ad=27.84 as=30.16 pd=198.96 ps=215.54
XPC1 M BPC P1 VDD sky130_fd_pr__pfet_01v8 w=192 l=1 nf=24
+ ad=27.84 as=30.16 pd=198.96 ps=215.54
XPC2 OUT BPC P2 VDD sky130_fd_pr__pfet_01v8 w=192 l=1 nf=24
+ ad=27.84 as=30.16 pd=198.96 ps=215.54

* about 100 ohm to the pin, damps the bond wire against the tester's 10 pF
XRO OUT PAD sky130_fd_pr__res_generic_po w=1 l=2
.ends pa_testmux_buf

* Data driver and pull-down, with the select inverters
.subckt pa_testmux_drv ASEL DSEL DATA TEST ASELB VDD VSS
* analog select
XIA1 ASELB ASEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA2 ASELB ASEL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* data select
XID1 DSELB DSEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XID2 DSELB DSEL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* predrivers, PG low for a one and NG high for a zero, both off unless DSEL
XPA1 PG DATA PX VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA2 PX DSEL VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA3 PG DATA VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XPA4 PG DSEL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XNA1 NG DATA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA2 NG DSELB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XNA3 NX DATA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XNA4 NG DSELB NX VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage, about 0.1 kohm each way for 3 ns edges into 10 pF
* The pull-up is a stack of two, the upper one off unless DSEL. A single
* 60 um PMOS leaked 1.27 uA into the pin at fast and 85 C, which held TEST
* at 0.38 V against the pull-down and the tester's 1 Mohm in power-down.
XDRS DP DSELB VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=42.3 ps=65
XDRP TEST PG DP VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=42.3 ps=65
XDRN TEST NG VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4
+ ad=3.48 as=5.22 pd=13.2 ps=25.7

* pull-down, about 1.3 uA at 1.8 V from three long devices in series. It is
* off while the buffer drives the pin. The 0.5/20 bin stalls the fast
* transient, hence 0.42/15.
XPD1 TEST ASELB PD1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPD2 PD1 ASELB PD2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPD3 PD2 ASELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends pa_testmux_drv

.subckt pa_testmux ASEL DSEL DATA VDET TEST VDD VSS
* the buffer's loop closes here, INN on OUT
XDRV ASEL DSEL DATA TEST ASELB VDD VSS pa_testmux_drv
XBUF VDET OUT OUT TEST ASEL ASELB VDD VSS pa_testmux_buf
.ends pa_testmux
