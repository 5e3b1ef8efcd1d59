* pa_cmp: window comparator on the detector reading, thresholds hung from VREF

* StrongARM latch with an SR latch. OUT is high when INP was below INN at the
* last falling CKB, and low while EN is low. PMOS inputs because the detector
* outputs sit a diode drop below VDD.
.subckt pa_cmp_latch INP INN CKB ENB OUT VDD VSS
* clock buffer, CKN low while evaluating
XK1 CK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2 CK CKB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XK3 CKN CK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XK4 CKN CK VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=4.58 ps=13.2

* input pair, 8/0.5 for about 3 mV offset sigma
XIN1 P INP S VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=4.58 ps=13.2
XIN2 Q INN S VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=4.58 ps=13.2
XTAIL S CKN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=4.58 ps=13.2

* regeneration
XPX1 ON OP P VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XPX2 OP ON Q VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XNX1 ON OP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XNX2 OP ON VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset, every inner node low while CKN is high
XRP P CKN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRQ Q CKN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XRON ON CKN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XROP OP CKN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffers, so that ON and OP see the same load whatever the latch holds
XBN ONB ON VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XBP ONB ON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN OPB OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP OPB OP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* NAND latch, holds through the reset
XSA1 LAT ONB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA2 LAT LATB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA3 LAT ONB SA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA4 SA LATB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB1 LATB OPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB2 LATB LAT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB3 LATB OPB SB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB4 SB LAT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* output NOR, forced low while ENB is high
XO1 OX LATB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2 OUT ENB OX VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XO3 OUT LATB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XO4 OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pa_cmp_latch

.subckt pa_cmp VDET VREF STROBE EN LOW HIGH VDD VSS
* enable
XEN1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* strobe gate, CKB low while STROBE and EN are high
XAN1 CKB STROBE NG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN2 NG EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN3 CKB STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN4 CKB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* reference current, about 4 uA, (VDD - VGS)/RX
XSW RX ENB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XRX RX NB VSS sky130_fd_pr__res_high_po w=1 l=838
* 4/4 mirror, 1.5 % current sigma
XMR NB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XOFF NB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* threshold string from VREF, TL = VREF - I RA and TH = VREF - 4.3 I RA
* (the short piece makes up for the HIGH latch's own shift at the bottom tap)
XRA VREF TL VSS sky130_fd_pr__res_high_po w=1 l=16
XRB1 TL TB1 VSS sky130_fd_pr__res_high_po w=1 l=16
XRB2 TB1 TB2 VSS sky130_fd_pr__res_high_po w=1 l=16
XRB3 TB2 TB3 VSS sky130_fd_pr__res_high_po w=1 l=16
XRB4 TB3 TH VSS sky130_fd_pr__res_high_po w=1 l=5
XSNK1 TH NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* VDET draws the same current, so the detector's output resistance drops
* both inputs alike and the thresholds do not move with it
XRD1 VDET DB1 VSS sky130_fd_pr__res_high_po w=1 l=16
XRD2 DB1 DB2 VSS sky130_fd_pr__res_high_po w=1 l=16
XRD3 DB2 DB3 VSS sky130_fd_pr__res_high_po w=1 l=16
XRD4 DB3 DB4 VSS sky130_fd_pr__res_high_po w=1 l=16
XRD5 DB4 DB VSS sky130_fd_pr__res_high_po w=1 l=5
XSNK2 DB NB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58

* VDET ladder, a copy of the VREF ladder without current, so each latch input
* sees the same resistance and capacitance and the kickback cancels
XRE1 VDET DL VSS sky130_fd_pr__res_high_po w=1 l=16
XRE2 DL DE1 VSS sky130_fd_pr__res_high_po w=1 l=16
XRE3 DE1 DE2 VSS sky130_fd_pr__res_high_po w=1 l=16
XRE4 DE2 DE3 VSS sky130_fd_pr__res_high_po w=1 l=16
XRE5 DE3 DH VSS sky130_fd_pr__res_high_po w=1 l=5

* kickback filters, 0.1 pF on every latch input
XCTL TL VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCTH TH VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCDL DL VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XCDH DH VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* LOW when VDET is above VREF - 24 mV, HIGH when VDET is below VREF - 96 mV
XLOW TL DL CKB ENB LOW VDD VSS pa_cmp_latch
XHIGH DH TH CKB ENB HIGH VDD VSS pa_cmp_latch
.ends pa_cmp
