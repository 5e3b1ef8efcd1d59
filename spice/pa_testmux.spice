* pa_testmux: test pin, detector voltage or data or a weak pull-down

.subckt pa_testmux ASEL DSEL DATA VDET TEST VDD VSS
* analog select
XIA1 ASELB ASEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XIA2 ASELB ASEL VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* low-VT NMOS with a small PMOS, 0.2 to 0.4 kohm at the detector common mode
* (VDD - 0.9 V). The PMOS is kept small and of normal VT because it is the
* one that leaks from TEST into VDET while DATA is driven high at fast.
XTGN VDET ASEL TEST VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.35 nf=4
+ ad=2.32 as=3.48 pd=9.16 ps=17.7
XTGP VDET ASELB TEST VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=4.58 ps=13.2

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
XDRP TEST PG VDD VDD sky130_fd_pr__pfet_01v8 w=60 l=0.15 nf=6
+ ad=8.7 as=11.6 pd=31.7 ps=52.3
XDRN TEST NG VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=4
+ ad=3.48 as=5.22 pd=13.2 ps=25.7

* pull-down, about 1.3 uA at 1.8 V from three long devices in series. It is
* off while VDET is on the pin, so it never loads the detector. The 0.5/20
* bin stalls the fast transient, hence 0.42/15.
XPD1 TEST ASELB PD1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPD2 PD1 ASELB PD2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
XPD3 PD2 ASELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends pa_testmux
