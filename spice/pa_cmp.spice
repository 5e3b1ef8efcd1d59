* pa_cmp: window comparator, VDET against the detector's two window outputs

* StrongARM latch with an SR latch. OUT is high when INP was below INN at the
* last falling CKB, and low while EN is low. Low-VT PMOS inputs, which decide fast at
* the preamplifier's 0.4 to 0.8 V output level. Every normal-VT PMOS that is off in power-down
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

* Static preamplifier. IN1 higher pulls O1 lower. Its gain of about 8 divides the latch's
* offset, and it keeps the latch's kicks off the detector outputs.
.subckt pa_cmp_pre IN1 IN2 PB O1 O2 VDDI VSS
* tail, twice the bias diode
XT S PB VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2
+ ad=2.32 as=4.64 pd=8.58 ps=17.2

* Input pair, 120/1 for about 1.4 mV offset sigma, in moderate inversion at 10 uA. Normal VT
* would match better, but its 1 V of V_SG leaves no room for the tail at the detector's
* 0.72 V common mode at slow. Body on the source, to keep the body effect out.
XI1 O1 IN1 S S sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=8
+ ad=17.4 as=21.8 pd=62.3 ps=77.9
XI2 O2 IN2 S S sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=8
+ ad=17.4 as=21.8 pd=62.3 ps=77.9

* loads, 60 kohm
XR1 O1 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=258
XR2 O2 VSS VSS sky130_fd_pr__res_high_po w=1.41 l=258
.ends pa_cmp_pre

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

* preamplifier bias, about 10 uA from VDDI less a low-VT V_SG across 110 kohm
* The gain follows it, since the loads are the same resistor type. The low-VT devices sit
* behind their own supply switch, because with only their gates pulled up they leak at ff
* and 85 C. PB is pulled to VDD and NB cut while EN is low.
XSW VDDI ENB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2
+ ad=1.16 as=2.32 pd=4.58 ps=9.16
XBD PB PB VDDI VDDI sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1
+ ad=2.32 as=2.32 pd=16.6 ps=16.6
XBR PB NB VSS sky130_fd_pr__res_high_po w=0.35 l=103
XBS NB EN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XBU PB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* kickback filters, 20 kohm and 50 fF in front of every preamplifier input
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

* preamplifiers, VLO always on IN1 and VHI always on IN2
XPL TL DL PB AL BL VDDI VSS pa_cmp_pre
XPH DH TH PB AH BH VDDI VSS pa_cmp_pre
XPD TLD THD PB AD BD VDDI VSS pa_cmp_pre

* LOW when VDET is above VLO, HIGH when VDET is below VHI
XLOW BL AL CKB ENB LOW VDD VSS pa_cmp_latch
XHIGH BH AH CKB ENB HIGH VDD VSS pa_cmp_latch

* VDET feeds two preamplifiers, so VLO and VHI each feed a second one too, and each
* preamplifier output carries one latch.
XDUM BD AD CKB ENB DUMMY VDD VSS pa_cmp_latch
.ends pa_cmp
