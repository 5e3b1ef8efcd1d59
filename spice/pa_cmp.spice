* pa_cmp: window comparator, VDET against the detector's two window outputs

* StrongARM latch with an SR latch. OUT is high when INP was below INN at the
* last falling CKB, and low while EN is low. PMOS inputs because the detector
* outputs sit a diode drop below VDD. Every normal-VT PMOS that is off in power-down
* is 0.25 um long, since at 0.15 um each one leaks about 50 nA/um at ff and 85 C; the
* tail and the clock buffer are wider for it.
.subckt pa_cmp_latch INP INN CKB ENB OUT VDD VSS
* clock buffer, CKN low while evaluating
XK1 CK CKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XK2 CK CKB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2
+ ad=1.16 as=2.32 pd=4.58 ps=13.2
XK3 CKN CK VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
XK4 CKN CK VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2
+ ad=1.16 as=2.32 pd=4.58 ps=13.2

* input pair, 8/0.5 for about 3 mV offset sigma
XIN1 P INP S VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=4.58 ps=13.2
XIN2 Q INN S VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2
+ ad=1.16 as=2.32 pd=4.58 ps=13.2
XTAIL S CKN VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.25 nf=4
+ ad=2.32 as=3.48 pd=17.2 ps=25.7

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
XBP ONB ON VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN OPB OP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XCP OPB OP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* NAND latch, holds through the reset
XSA1 LAT ONB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA2 LAT LATB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA3 LAT ONB SA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSA4 SA LATB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB1 LATB OPB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB2 LATB LAT VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB3 LATB OPB SB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XSB4 SB LAT VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* output NOR, forced low while ENB is high
XO1 OX LATB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XO2 OUT ENB OX VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
XO3 OUT LATB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XO4 OUT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pa_cmp_latch

.subckt pa_cmp VDET VLO VHI STROBE EN LOW HIGH VDD VSS
* enable
XEN1 ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN2 ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.25 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* strobe gate, CKB low while STROBE and EN are high
XAN1 CKB STROBE NG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN2 NG EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN3 CKB STROBE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XAN4 CKB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* kickback filters, 20 kohm and 50 fF in front of every latch input
XRDL VDET DL VSS sky130_fd_pr__res_high_po w=1.41 l=86
XRDH VDET DH VSS sky130_fd_pr__res_high_po w=1.41 l=86
XRL VLO TL VSS sky130_fd_pr__res_high_po w=1.41 l=86
XRH VHI TH VSS sky130_fd_pr__res_high_po w=1.41 l=86
XRLD VLO TLD VSS sky130_fd_pr__res_high_po w=1.41 l=86
XRHD VHI THD VSS sky130_fd_pr__res_high_po w=1.41 l=86
XCDL DL VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCDH DH VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCTL TL VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCTH TH VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCTLD TLD VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCTHD THD VSS sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* LOW when VDET is above VLO, HIGH when VDET is below VHI
XLOW TL DL CKB ENB LOW VDD VSS pa_cmp_latch
XHIGH DH TH CKB ENB HIGH VDD VSS pa_cmp_latch

* VDET feeds two latches, so VLO and VHI each feed a second one too. The dummy's kickback
* then matches, input for input, what VDET gets from the latch it does not share.
XDUM TLD THD CKB ENB DUMMY VDD VSS pa_cmp_latch
.ends pa_cmp
